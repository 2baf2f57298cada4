.subckt loop_filter VCTRL PRESET VSEARCH VDD VSS

* zero resistor and integrating capacitor
xr VCTRL vc VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 k, wide for low 1/f noise
xc1a vc VSS sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 $ six 5 pf plates make 30 pf
xc1b vc VSS sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1c vc VSS sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1d vc VSS sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1e vc VSS sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1f vc VSS sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85 $ 0.8 pf ripple pole

* preset switch
xni presetb PRESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control
xpi presetb PRESET VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* lvt devices conduct at a mid-rail vsearch, where the standard ones barely turn on; off, each is
* reverse biased by about 0.8 v, so the hold still leaks little
xnt VCTRL PRESET VSEARCH VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vctrl settles with c2 through the 10 k
xpt VCTRL presetb VSEARCH VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* preset of the integrating capacitor
* c1 is charged directly, not through the 10 k, so the filter has settled when the search counts
xnc vc PRESET VSEARCH VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ a few hundred ohm on, tau about 10 ns with c1
xpc vc presetb VSEARCH VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

cw_vc vc VSS 5f
.ends loop_filter
