.subckt ref_buffer IN OUT OUTB VDD VSS

* input squaring
xn1 a1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 10 ff on the 50 ohm source
xp1 a1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xn2 a2 a1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ fanout about 3
xp2 a2 a1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74

* true branch, inverter
xn3 b a2 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ drives the out stage
xp3 b a2 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

* complement branch, always-on pass gate matching the inverter delay
xnt c VDD a2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sized with xn3/xp3 for equal delay
xpt c VSS a2 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* cross-coupled pair aligns b and c
xnk1 b c VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, only pulls the crossings together
xpk1 b c VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnk2 c b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpk2 c b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output drivers
xn4 OUT b VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ about 55 ff on out, falling edge under 40 ps at ss_hot
xp4 OUT b VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=10 ad=4.35 as=5.22 pd=32.9 ps=39.48
xn5 OUTB c VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ outb carries only the dummy samplers
xp5 OUTB c VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

cw_a1 a1 VSS 1f
cw_a2 a2 VSS 2f
cw_b b VSS 2f
cw_c c VSS 2f
cw_out OUT VSS 5f
cw_outb OUTB VSS 3f
.ends ref_buffer
