.subckt cml2cmos INP INN OUT VDD VSS

* inp side, ac coupled onto a self-biased inverter
* about 100 fF, 0.2 V reaches the inverter input
xccp INP gatep sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* lvt nmos, because a standard pair biased at its trip point has almost no overdrive at ss, 1.71 V and -40 C
* and no gain at 1.15 GHz there. at 1.5 um the chain still divides a 5.8 GHz tank at that corner
xmipn ampp gatep VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmipp ampp gatep VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* about 30 kohm, high-pass corner far below 1 GHz
xrfp ampp gatep VSS sky130_fd_pr__res_high_po_0p35 l=30
* second gain stage, full swing at every corner
xm2pn midp ampp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2pp midp ampp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* inn side, the same
xccn INN gaten sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xminn ampn gaten VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xminp ampn gaten VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrfn ampn gaten VSS sky130_fd_pr__res_high_po_0p35 l=30
xm2nn midn ampn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2np midn ampn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled pair
* holds midp and midn complementary and sharpens their crossing, half the second stage so it never wins
xmxpn midp midn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmxpp midp midn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmxnn midn midp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmxnp midn midp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output buffer from midn, so OUT keeps the phase of INN
* small pmos, whose slower rise of drv holds the overshoot of OUT to 51 mV above VDD at ff, 1.89 V, -40 C
xmb1n drv midn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb1p drv midn VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
* 20-80% edges of about 50 ps into one tspc stage at ss, 1.71 V, -40 C
xmb2n OUT drv VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb2p OUT drv VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* midp dummy, keeps both sides equally loaded
* copy of the first buffer stage
xmdn dummy midp VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdp dummy midp VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98

* wiring
cw_gatep gatep VSS 2f
cw_gaten gaten VSS 2f
cw_ampp ampp VSS 2f
cw_ampn ampn VSS 2f
cw_midp midp VSS 2f
cw_midn midn VSS 2f
cw_drv drv VSS 2f
cw_out OUT VSS 4f

.ends cml2cmos
