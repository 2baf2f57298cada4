.subckt cml2cmos INP INN OUT VDD VSS

* inp side, ac coupled onto a self-biased inverter
* about 100 fF, 0.2 V reaches the inverter input
xccp INP gatep sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* biased at its trip point, gain about 5
xmipn ampp gatep VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmipp ampp gatep VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
* about 30 kohm, high-pass corner far below 1 GHz
xrfp ampp gatep VSS sky130_fd_pr__res_high_po_0p35 l=30

* inn side, ac coupled onto a self-biased inverter
* about 100 fF, 0.2 V reaches the inverter input
xccn INN gaten sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* biased at its trip point, gain about 5
xminn ampn gaten VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xminp ampn gaten VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
* about 30 kohm, high-pass corner far below 1 GHz
xrfn ampn gaten VSS sky130_fd_pr__res_high_po_0p35 l=30

* output buffer
* restores full swing
xmb1n midp ampp VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmb1p midp ampp VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
* drives the four clock gates of one tspc stage
xmb2n OUT midp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb2p OUT midp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* inn side dummy, keeps both cml outputs equally loaded
* copy of the first buffer stage
xmd1n midn ampn VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmd1p midn ampn VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18

* wiring
cw_gatep gatep VSS 2f
cw_gaten gaten VSS 2f
cw_ampp ampp VSS 2f
cw_ampn ampn VSS 2f
cw_midp midp VSS 2f
cw_out OUT VSS 4f

.ends cml2cmos
