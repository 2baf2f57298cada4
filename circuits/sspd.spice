.subckt sspd VP VN CLK CLKB HP HN VDD VSS

* sampler bias, vdd/4 from four matched segments
* 5 k segments, 90 ua. the four coupling resistors share nb's source resistance, which sets how fast their
* nodes recover from the tank's start; with 65 k segments it took about 120 ns instead of 50
xrb1 VDD nb1 VSS sky130_fd_pr__res_high_po w=0.35 l=4
xrb2 nb1 nb2 VSS sky130_fd_pr__res_high_po w=0.35 l=4
xrb3 nb2 NB VSS sky130_fd_pr__res_high_po w=0.35 l=4
xrb4 NB VSS VSS sky130_fd_pr__res_high_po w=0.35 l=4
xcnb NB VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 ff keeps the bias quiet against kickback

* ac coupling onto the bias
xccp VP SP sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ 300 ff, 85% of the tank swing reaches the hold cap
xccn VN SN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xrsp NB SP VSS sky130_fd_pr__res_high_po w=0.35 l=129 $ 130 k, corner near 4 mhz
xrsn NB SN VSS sky130_fd_pr__res_high_po w=0.35 l=129

* samplers
xsp SP CLK HP VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ on-resistance times the hold cap sets the tracking lag
xsn SN CLK HN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xchp HP VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 ff hold
xchn HN VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* dummy samplers on clkb, same load on the tank in both phases
xcdp VP SPD sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ copies of the main sampler
xcdn VN SND sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xrdp NB SPD VSS sky130_fd_pr__res_high_po w=0.35 l=129
xrdn NB SND VSS sky130_fd_pr__res_high_po w=0.35 l=129
xdp SPD CLKB HPD VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdn SND CLKB HND VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xchpd HPD VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xchnd HND VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* copy of the pump's input pair on the dummy hold nodes
* the main hold nodes carry the pump's input gates while they track, so the dummies carry the same
* gates, biased and degenerated as in gm_pump, to keep the tank's load the same in both half-cycles
xrpd pbd VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ about 100 k under the diode, 10 ua as in the pump
xmpbd pbd pbd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the pump's tail diode
xmtd1 s1d pbd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 ua, copy of the pump's tails
xmtd2 s2d pbd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1d d1d HPD s1d VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same device as the pump's input
xm2d d2d HND s2d VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrd1d s1d smd VSS sky130_fd_pr__res_high_po w=0.35 l=68.3 $ same degeneration, so the sources follow the gates alike
xrd2d smd s2d VSS sky130_fd_pr__res_high_po w=0.35 l=68.3
xmn1d d1d d1d VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=7 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same drain load as the pump's mirror
xmn2d d2d d2d VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=7 ad=0.58 as=0.58 pd=4.58 ps=4.58

cw_sp SP VSS 3f
cw_sn SN VSS 3f
cw_spd SPD VSS 3f
cw_snd SND VSS 3f
cw_hp HP VSS 2f
cw_hn HN VSS 2f
cw_hpd HPD VSS 4f $ own 2 ff and the 2 ff route that hp has to the pump
cw_hnd HND VSS 4f
cw_pbd pbd VSS 2f
cw_s1d s1d VSS 2f
cw_s2d s2d VSS 2f
cw_smd smd VSS 1f
cw_d1d d1d VSS 2f
cw_d2d d2d VSS 2f
.ends sspd
