.subckt vco_lc VP VN VCTRL B0 B1 B2 EN IBIAS VDD VSS

* enable
* minimum inverter, drives only the bias pass gate
xninv_en enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpinv_en enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail mirror
* 200 ua diode, 1/15 of the tail. its flicker reaches the tank through the pushing, and eight
* copies of the 25 ua diode at the same current density cut that noise eightfold. separate copies
* rather than fingers keep its gate-source voltage at every corner (nf=8 read 1.7 mv low at ss_hot).
xndiode IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pass gate carries no dc current, minimum size
xnpass IBIAS EN ntail_g VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppass IBIAS enb ntail_g VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* only discharges the tail gate while disabled
xnoff ntail_g enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.8 pf with the pass gate filters tail noise
xcbias ntail_g VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* 15x the diode, 3 ma with about 0.15 v vdsat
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
* either end of the range over the corners. the varactor is 1.5x the first cut's so that each band
* spans the temperature drift and the search's step over 0.45 to 1.25 v.
* 2.4 pf, scaled with the varactor, so the same share of tuning is lost in series
xcc_p VP vg_p sky130_fd_pr__cap_mim_m3_1 w=34.3 l=34.3
xcc_n VN vg_n sky130_fd_pr__cap_mim_m3_1 w=34.3 l=34.3
* about 4.65 kohm on the kit's model at tt and 27 c (0.72 kohm at the ends, and a body of 3.93 kohm at
* 325 ohm/sq over an effective 3.95 by 0.33 um), so the gate bias returns after a start with a time
* constant of 13 to 19 ns with the larger varactor (27 kohm drifted the band by 7 mhz over 200 ns at ss_hot)
xrv_p vg_p VSS VSS sky130_fd_pr__res_high_po_0p35 l=3.7
xrv_n vg_n VSS VSS sky130_fd_pr__res_high_po_0p35 l=3.7
* main share, tuning around vctrl 0.9 to 1.3 v
xvar_p VCTRL vg_p VCTRL VDD sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=5 ad=15.66 as=15.66 pd=109.74 ps=109.74
xvar_n VCTRL vg_n VCTRL VDD sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=5 ad=15.66 as=15.66 pd=109.74 ps=109.74
* lvt share, tuning at low vctrl for ff_cold
xvarl_p VCTRL vg_p VCTRL VDD sky130_fd_pr__pfet_01v8_lvt w=75 l=0.35 nf=5 ad=13.05 as=13.05 pd=92 ps=92
xvarl_n VCTRL vg_n VCTRL VDD sky130_fd_pr__pfet_01v8_lvt w=75 l=0.35 nf=5 ad=13.05 as=13.05 pd=92 ps=92
* hvt share, tuning near 1.3 v for ss_hot
xvarh_p VCTRL vg_p VCTRL VDD sky130_fd_pr__pfet_01v8_hvt w=105 l=0.5 nf=7 ad=17.4 as=17.4 pd=122 ps=122
xvarh_n VCTRL vg_n VCTRL VDD sky130_fd_pr__pfet_01v8_hvt w=105 l=0.5 nf=7 ad=17.4 as=17.4 pd=122 ps=122

* fixed tank capacitance
* 0.40 pf differential, centres the bank so that ss_hot locks in band 6 and ff_cold in band 1
xcfix VP VN sky130_fd_pr__cap_mim_m3_1 w=14.05 l=14.05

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

* bit 0, 60 ff a side, one 50 mhz step at tt
xcb0_p VP sw0_p sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcb0_n VN sw0_n sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
* switch width for bank q; larger would add off capacitance
xnsw0 sw0_p bn0 sw0_n VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
* ~27 kohm bias feeds
xrb0_p sw0_p bh0 VSS sky130_fd_pr__res_high_po_0p35 l=30
xrb0_n sw0_n bh0 VSS sky130_fd_pr__res_high_po_0p35 l=30

* bit 1, twice bit 0
xcb1_p VP sw1_p sky130_fd_pr__cap_mim_m3_1 w=7.63 l=7.63
xcb1_n VN sw1_n sky130_fd_pr__cap_mim_m3_1 w=7.63 l=7.63
xnsw1 sw1_p bn1 sw1_n VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xrb1_p sw1_p bh1 VSS sky130_fd_pr__res_high_po_0p35 l=30
xrb1_n sw1_n bh1 VSS sky130_fd_pr__res_high_po_0p35 l=30

* bit 2, four times bit 0
xcb2_p VP sw2_p sky130_fd_pr__cap_mim_m3_1 w=10.88 l=10.88
xcb2_n VN sw2_n sky130_fd_pr__cap_mim_m3_1 w=10.88 l=10.88
xnsw2 sw2_p bn2 sw2_n VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xrb2_p sw2_p bh2 VSS sky130_fd_pr__res_high_po_0p35 l=30
xrb2_n sw2_n bh2 VSS sky130_fd_pr__res_high_po_0p35 l=30

* wire loads
cw_vp VP VSS 5f
cw_vn VN VSS 5f
cw_tail tail VSS 3f
cw_vg_p vg_p VSS 2f
cw_vg_n vg_n VSS 2f
.ends vco_lc
