.subckt div2_scl_b CKP CKN QP QN IBIAS VDD VSS

* bias
* 25 uA diode, 0.25 V overdrive
xmbias IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 16x mirror, 0.4 mA a latch
xmtailm tailm IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* 16x mirror, 0.4 mA a latch
xmtails tails IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* master latch
* standard vt, about 1 V gate drive, sits below the lvt data pair
xmckmt trackm CKP tailm VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmckmh holdm CKN tailm VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* lvt, low gate drive leaves headroom for the clock pair
xmdmp mn QN trackm VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xmdmn mp QP trackm VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* hold pair
xmxmp mn mp holdm VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xmxmn mp mn holdm VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* small cross-coupled pmos, adds swing without slowing the track phase
xmpmp mn mp VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpmn mp mn VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 1.1 kohm, 0.44 V swing at 0.4 mA
xrlmp VDD mp VSS sky130_fd_pr__res_high_po_0p69 l=1.2
xrlmn VDD mn VSS sky130_fd_pr__res_high_po_0p69 l=1.2

* slave latch
* standard vt, about 1 V gate drive, sits below the lvt data pair
xmckst tracks CKN tails VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmcksh holds CKP tails VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* lvt, low gate drive leaves headroom for the clock pair
xmdsp QN mp tracks VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xmdsn QP mn tracks VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* hold pair
xmxsp QN QP holds VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xmxsn QP QN holds VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* small cross-coupled pmos, adds swing without slowing the track phase
xmpsp QN QP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpsn QP QN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 1.1 kohm, 0.44 V swing at 0.4 mA
xrlsp VDD QP VSS sky130_fd_pr__res_high_po_0p69 l=1.2
xrlsn VDD QN VSS sky130_fd_pr__res_high_po_0p69 l=1.2

* wiring
cw_mp mp VSS 2f
cw_mn mn VSS 2f
cw_tailm tailm VSS 2f
cw_tails tails VSS 2f
cw_qp QP VSS 3f
cw_qn QN VSS 3f

.ends div2_scl_b
