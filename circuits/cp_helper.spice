.subckt cp_helper UP UPB DN DNB EN IBIAS OUT VDD VSS

* bias mirrors
* unit current device, w/l 10, about 0.14 v overdrive at 25 ua, l=4 for output resistance
xnb IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 25 ua into the pmos diode
xnp pbias IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* lvt unit, 0.4 v headroom at out = 1.3 v and vdd = 1.71 v
xpb pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
cw_pbias pbias VSS 5f

* 150 ua sink and source
* six units, long channels hold up/down mismatch under 4% from 0.4 to 1.3 v
xisnk nsnk IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=4 m=6 ad=11.6 as=11.6 pd=80.58 ps=80.58
* six units, width trimmed 1.5% for the higher drain voltage of xnp
xisrc psrc pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=78.8 l=4 m=6 ad=22.85 as=22.85 pd=158.18 ps=158.18
cw_nsnk nsnk VSS 10f
cw_psrc psrc VSS 10f

* steering switches
* about 20 mv drop at 150 ua
xswno OUT upg nsnk VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswnd dmy upgb nsnk VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 30 mv drop at 150 ua
xswpo OUT dngb psrc VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswpd dmy dng psrc VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* switch drive, gated by EN
* the complementary switch gates come from complementary inputs through one gate each, so they cross near mid-rail
xenp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* upg, nor of UPB and enb, series pmos doubled
xg1p1 g1m UPB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg1p2 upg enb g1m VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg1n1 upg UPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xg1n2 upg enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* upgb, nand of UP and EN, series nmos doubled
xg2p1 upgb UP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2p2 upgb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2n1 upgb UP g2m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2n2 g2m EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dngb, nand of DN and EN
xg3p1 dngb DN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg3p2 dngb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg3n1 dngb DN g3m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg3n2 g3m EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dng, nor of DNB and enb
xg4p1 g4m DNB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg4p2 dng enb g4m VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg4n1 dng DNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xg4n2 dng enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* dummy buffer, unity gain from OUT to dmy
* an nmos and a pmos input pair with tied outputs cover 0.4 to 1.3 v, and either tail alone can take
* the 150 ua that flows into dmy while only one source is on OUT
* 200 ua tail, eight units
xtn ntail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=4 m=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
* lvt pair near weak inversion, works down to about 0.75 v input at ss_hot
xan1 na OUT ntail VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xan2 dmy dmy ntail VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* lvt mirror load, about 0.8 v source-gate at 100 ua
xanl1 na na VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xanl2 dmy na VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 200 ua tail, eight units
xtp ptail pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4 m=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
* lvt pair, works up to about 0.8 v input at ss_hot, overlapping the nmos pair
xap1 pa OUT ptail VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xap2 dmy dmy ptail VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* mirror load, about 0.7 v gate-source at 100 ua
xapl1 pa pa VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xapl2 dmy pa VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* about 1.8 pf, the dominant pole of the buffer and a reservoir for the switching edges
xcd dmy VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cw_dmy dmy VSS 10f

.ends cp_helper
