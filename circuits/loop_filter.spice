.subckt loop_filter VCTRL PRESET VSEARCH VDD VSS

* zero resistor and integrating capacitor, set on the loop model with the varactors' capacitance at vctrl
xr VCTRL vc VSS sky130_fd_pr__res_high_po w=1.41 l=41.21 $ 9.77 k centres the bandwidth in 3 to 6 mhz; wide for low 1/f noise
xc1a vc VSS sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ twelve 4 pf plates make 48 pf; less raises the peaking, more slows the cold start
xc1b vc VSS sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xc1c vc VSS sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xc1d vc VSS sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xc1e vc VSS sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xc1f vc VSS sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xc1g vc VSS sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xc1h vc VSS sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xc1i vc VSS sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xc1j vc VSS sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xc1k vc VSS sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xc1l vc VSS sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xc2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=24.345 l=24.345 $ 1.2 pf beside the varactors' 1.0 to 1.6 pf narrows the bandwidth's spread; more raises the peaking

* preset switch
xni presetb PRESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control
xpi presetb PRESET VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* lvt devices conduct at a mid-rail vsearch, where the standard ones barely turn on; off, each is
* reverse biased by about 0.8 v, so the hold still leaks little
xnt VCTRL PRESET VSEARCH VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vctrl settles with c2 through r
xpt VCTRL presetb VSEARCH VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* preset of the integrating capacitor
* c1 is charged directly, not through r, so the filter has settled when the search counts;
* from 0 v vsearch's source (500 ua at tt) limits the charge, 263 ns to within 5 mv at ss, 1.71 v and -40 c
xnc vc PRESET VSEARCH VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ widened with c1 from w=10 (311 ns to 5 mv at ss, 1.71 v and -40 c)
xpc vc presetb VSEARCH VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58

cw_vc vc VSS 5f
.ends loop_filter
