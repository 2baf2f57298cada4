.subckt pulser CLK EN PULSE PULSEB VDD VSS

* enable
xne enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input, minimum size
xpe enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* x high while clk is low and en is high
xnx1 x CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nor, light load on the reference clock
xnx2 x enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpx1 x CLK px VDD sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 nf=2 ad=0.493 as=0.986 pd=3.98 ps=7.96 $ series pair at twice the inverter width
xpx2 px enb VDD VDD sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 nf=2 ad=0.493 as=0.986 pd=3.98 ps=7.96

* complementary pair, inverter against pass gate
xn1 y x VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same delay as the pass gate xnt/xpt
xp1 y x VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnt z VDD x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpt z VSS x VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* outputs
xn2 PULSE y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 10 ff of steering gates and wire
xp2 PULSE y VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3 PULSEB z VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 PULSEB z VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

cw_x x VSS 1f
cw_y y VSS 1f
cw_z z VSS 1f
cw_pulse PULSE VSS 3f
cw_pulseb PULSEB VSS 3f
.ends pulser
