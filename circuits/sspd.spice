.subckt sspd VP VN CLK CLKB HP HN VDD VSS

* sampler bias, vdd/4 from four matched segments
xrb1 VDD nb1 VSS sky130_fd_pr__res_high_po w=0.35 l=64 $ 65 k segments, 7 ua divider
xrb2 nb1 nb2 VSS sky130_fd_pr__res_high_po w=0.35 l=64
xrb3 nb2 NB VSS sky130_fd_pr__res_high_po w=0.35 l=64
xrb4 NB VSS VSS sky130_fd_pr__res_high_po w=0.35 l=64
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

cw_sp SP VSS 3f
cw_sn SN VSS 3f
cw_spd SPD VSS 3f
cw_snd SND VSS 3f
cw_hp HP VSS 2f
cw_hn HN VSS 2f
cw_hpd HPD VSS 2f
cw_hnd HND VSS 2f
.ends sspd
