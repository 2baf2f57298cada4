.subckt vco_lc VP VN VCTRL B0 B1 B2 EN IBIAS VDD VSS

* enable
* minimum inverter, drives only the bias pass gate
xninv_en enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpinv_en enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail mirror
* 25 ua diode, 1/120 of the tail
xndiode IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pass gate carries no dc current, minimum size
xnpass IBIAS EN ntail_g VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppass IBIAS enb ntail_g VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* only discharges the tail gate while disabled
xnoff ntail_g enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.8 pf with the pass gate filters tail noise
xcbias ntail_g VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* 120x the diode, 3 ma with about 0.15 v vdsat
xntail tail ntail_g VSS VSS sky130_fd_pr__nfet_01v8 w=480 l=0.3 nf=48 ad=69.6 as=72.5 pd=493.9 ps=514.5

* cross-coupled core
* lvt, 1.5 ma each at vgs ~0.7 v, leaves tail headroom at ss_hot
xncore_p VP VN tail VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xncore_n VN VP tail VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
* width sets the tank common mode near vdd/2 (0.83 v ss_hot, 0.94 v tt)
xpcore_p VP VN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xpcore_n VN VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06

* varactors
* inversion-mode pmos with its gate ac-coupled from the tank and held at vss, so the inversion threshold
* falls inside vctrl 0.4 to 1.3 v. three threshold flavours in parallel keep kv from collapsing at
* either end of the range over the corners.
* 1.6 pf, about 4x the varactor, so little tuning is lost in series
xcc_p VP vg_p sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcc_n VN vg_n sky130_fd_pr__cap_mim_m3_1 w=28 l=28
* ~5 kohm, so the gate bias settles within 15 ns of a start (27 kohm drifted the band by 7 mhz over
* 200 ns at ss_hot); it costs about 4% of the tank's q
xrv_p vg_p VSS VSS sky130_fd_pr__res_high_po_0p35 l=5.6
xrv_n vg_n VSS VSS sky130_fd_pr__res_high_po_0p35 l=5.6
* main share, tuning around vctrl 0.9 to 1.3 v
xvar_p VCTRL vg_p VCTRL VDD sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=5 ad=10.44 as=10.44 pd=73.74 ps=73.74
xvar_n VCTRL vg_n VCTRL VDD sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=5 ad=10.44 as=10.44 pd=73.74 ps=73.74
* lvt share, tuning at low vctrl for ff_cold
xvarl_p VCTRL vg_p VCTRL VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74
xvarl_n VCTRL vg_n VCTRL VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74
* hvt share, tuning near 1.3 v for ss_hot
xvarh_p VCTRL vg_p VCTRL VDD sky130_fd_pr__pfet_01v8_hvt w=70 l=0.5 nf=7 ad=11.6 as=11.6 pd=82.32 ps=82.32
xvarh_n VCTRL vg_n VCTRL VDD sky130_fd_pr__pfet_01v8_hvt w=70 l=0.5 nf=7 ad=11.6 as=11.6 pd=82.32 ps=82.32

* fixed tank capacitance
* 0.46 pf differential, centers the bands on 4 ghz at tt with the tank loads
xcfix VP VN sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* capacitor bank
* each bit removes its capacitors when high, so code 7 is the highest band. the switch gate is the
* inverted bit, and the switch nodes sit at vss when on and at vdd when off, which keeps the
* drain junctions reverse biased under the tank swing.
* minimum inverters, they drive only gates and bias resistors
xninv0 bn0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpinv0 bn0 B0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbuf0 bh0 bn0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbuf0 bh0 bn0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xninv1 bn1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpinv1 bn1 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbuf1 bh1 bn1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbuf1 bh1 bn1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xninv2 bn2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpinv2 bn2 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbuf2 bh2 bn2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbuf2 bh2 bn2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 0, 77 ff a side, one 65 mhz step at tt
xcb0_p VP sw0_p sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcb0_n VN sw0_n sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
* switch width for bank q; larger would add off capacitance
xnsw0 sw0_p bn0 sw0_n VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* ~27 kohm bias feeds
xrb0_p sw0_p bh0 VSS sky130_fd_pr__res_high_po_0p35 l=30
xrb0_n sw0_n bh0 VSS sky130_fd_pr__res_high_po_0p35 l=30

* bit 1, twice bit 0
xcb1_p VP sw1_p sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
xcb1_n VN sw1_n sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
xnsw1 sw1_p bn1 sw1_n VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrb1_p sw1_p bh1 VSS sky130_fd_pr__res_high_po_0p35 l=30
xrb1_n sw1_n bh1 VSS sky130_fd_pr__res_high_po_0p35 l=30

* bit 2, four times bit 0
xcb2_p VP sw2_p sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
xcb2_n VN sw2_n sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
xnsw2 sw2_p bn2 sw2_n VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
xrb2_p sw2_p bh2 VSS sky130_fd_pr__res_high_po_0p35 l=30
xrb2_n sw2_n bh2 VSS sky130_fd_pr__res_high_po_0p35 l=30

* wire loads
cw_vp VP VSS 5f
cw_vn VN VSS 5f
cw_tail tail VSS 3f
cw_vg_p vg_p VSS 2f
cw_vg_n vg_n VSS 2f
.ends vco_lc
