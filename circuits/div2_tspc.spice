.subckt div2_tspc CLK Q VDD VSS

* input stage, transparent while CLK is low
* series pmos pair, four times the nmos, which must raise node a against its keeper within the low half. at ss,
* 1.71 V and -40 C the stage divides by 2 up to 2.2 GHz, against below 1.2 GHz with 1 um
xm1p s1 qb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2p a CLK s1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* node a is lightly loaded
xm1n a qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* precharge stage
* precharges b within a 1 GHz half period at ss_hot
xm3p b CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* series nmos pair
xm2n b a s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3n s2 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output stage
* drives qb, the feedback and the output inverter
xm4p qb b VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* series nmos pair
xm4n qb CLK s3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5n s3 b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverter, also the forward half of the qb keeper
* drives the next clock input and wiring
xmon Q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmop Q qb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* keepers
* nodes a and b float while CLK is high, and qb while it is low. weak feedback holds them through a stopped clock
* long channel, always overridden by the output stage
xmkqn qb Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkqp qb Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* senses node a
xmsan ak a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsap ak a VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak feedback onto a, l=2 because at l=1 it stalls node a at ff_cold
xmkan a ak VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkap a ak VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* senses node b
xmsbn bk b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsbp bk b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak feedback onto b
xmkbn b bk VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkbp b bk VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wiring
cw_a a VSS 1f
cw_b b VSS 1f
cw_qb qb VSS 1f
cw_q Q VSS 2f

.ends div2_tspc
