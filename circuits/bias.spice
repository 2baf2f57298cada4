.subckt bias EN IBIAS_VCO IBIAS_DIVA IBIAS_DIVB IBIAS_GM IBIAS_CP IBIAS_BUF VSEARCH VDD VSS

* enable inverter
* minimum logic sizes
xinvp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* constant-gm core
* lvt, about 0.8 v source-gate at 25 ua; l=4 keeps the outputs within 3% from 0.6 v to vdd-0.4 v
xp1 nbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp2 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* w/l 4, about 0.2 v overdrive at 25 ua
xn1 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* k = 4 against xn1
xn2 pbias nbias nsrc VSS sky130_fd_pr__nfet_01v8 w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* about 4 kohm sets 25 ua; same type as the loop filter resistor, so gm r tracks
xrs nsrc VSS VSS sky130_fd_pr__res_high_po_1p41 l=15.3
cw_pbias pbias VSS 5f
cw_nbias nbias VSS 5f

* start-up
* weak pull-up, about 1 ua
xsup xs enb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* overpowers xsup once nbias is up
xsdn xs nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* kicks current from pbias into nbias while xs is high
xskick pbias xs nbias VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds the kick off while disabled
xsoff xs enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* power-down clamps
* minimum logic sizes
xpoff pbias EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnoff nbias enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 25 ua outputs
* copies of xp2
xovco IBIAS_VCO pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xodiva IBIAS_DIVA pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xodivb IBIAS_DIVB pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xogm IBIAS_GM pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xocp IBIAS_CP pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xobuf IBIAS_BUF pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* search level, a shunt regulator of vgs times 1.37
* 100 ua, sources the preset current of the 30 pf filter through its 10 kohm
xosrc VSEARCH pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 m=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
* sized to run near 0.8 v gate-source, where the slow-hot and fast-cold corners cross the typical one
xshunt VSEARCH sg VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
* about 30 and 80 kohm, 10 ua divider, ratio set for 1.1 v
xr1 VSEARCH sg VSS sky130_fd_pr__res_high_po_0p35 l=29.9
xr2 sg VSS VSS sky130_fd_pr__res_high_po_0p35 l=80
cw_vsearch VSEARCH VSS 5f

.ends bias
