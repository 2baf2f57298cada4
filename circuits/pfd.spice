.subckt pfd REF FB UP UPB DN DNB EN VDD VSS

* ref flip-flop, d tied high
* x precharges while REF is low and rst is low, minimum sizes
xup1 ua rst VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup2 ux REF ua VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clears x on reset, minimum size
xun1 ux rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* y falls on the rising REF edge while x is high
xup3 uy ux VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xun2 uy REF ub VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xun3 ub ux VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* q, drives the output stage and the reset gate
xup4 uq uy VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xun4 uq uy VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak keeper holds y through a missing reference, l=1 so the clocked stack wins
xukp uy uq VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xukn uy uq VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_ux ux VSS 1f
cw_uy uy VSS 1f

* fb flip-flop, same as the ref one
xdp1 da rst VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp2 dx FB da VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn1 dx rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdp3 dy dx VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn2 dy FB db VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn3 db dx VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp4 dq dy VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn4 dq dy VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdkp dy dq VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdkn dy dq VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_dx dx VSS 1f
cw_dy dy VSS 1f

* reset gate, rst0 high when both q are high or EN is low
* nand of the two q, minimum sizes
xgp1 both uq VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp2 both dq VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn1 both uq gm VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn2 gm dq VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nand with EN, minimum sizes
xep1 rst0 both VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xep2 rst0 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen1 rst0 both em VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen2 em EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset delay against the dead zone, about 240 ps
* l=0.3 slows each stage to about 50 ps
xd1p r1 rst0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd1n r1 rst0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2p r2 r1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd2n r2 r1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd3p r3 r2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd3n r3 r2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
* drives the four reset gates
xd4p rst r3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd4n rst r3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_rst rst VSS 2f

* outputs
* the always-on pass gate matches the delay of the complement inverter, skew under 30 ps
xuop UPB uq VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xuon UPB uq VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xutn uq VDD UP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xutp uq VSS UP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdop DNB dq VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdon DNB dq VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtn dq VDD DN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtp dq VSS DN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends pfd
