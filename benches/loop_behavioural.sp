lulsa sub-sampling loop with a behavioural vco and xspice dividers, tt

* models.spice holds the .lib line for $PDK_ROOT, written by make behavioural
.include ../build/behavioural/models.spice
.include ../circuits/ref_buffer.spice
.include ../circuits/sspd.spice
.include ../circuits/pulser.spice
.include ../circuits/gm_pump.spice
.include ../circuits/loop_filter.spice
.include ../circuits/bias.spice

.param vdd=1.8 coil_q=11
.temp 27

* the vco starts 0.1 mhz low at vctrl_start, so lock needs vctrl near 0.8995 v
.param vctrl_start=0.9
.param ref_delay=0.2n

* supplies and mode
vdd vdd 0 {vdd}
vss vss 0 0
vss_en ss_en 0 {vdd}
vpreset preset 0 0
ven en 0 {vdd}

* reference, 100 ps 10-90 edges through 50 ohm
vref ref_source 0 pulse(0 {vdd} {ref_delay} 125p 125p 3.875n 8n)
rref ref_source ref 50
cw_ref ref vss 10f

* bias as lulsa_top connects it. the blocks that this loop leaves out get a copy of their input diode
* on their output (benches/bias_block.py)
xbias en ibias_vco ibias_diva ibias_divb ibias_gm ibias_cp ibias_buf vsearch vdd vss bias
xcopy_vco ibias_vco ibias_vco vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy_diva ibias_diva ibias_diva vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy_divb ibias_divb ibias_divb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy_cp ibias_cp ibias_cp vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcopy_buf ibias_buf ibias_buf vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* detector path
xref ref clk clkb vdd vss ref_buffer
xsspd vp vn clk clkb hp hn vdd vss sspd
xpulser clk ss_en pulse pulseb vdd vss pulser
xgm hp hn pulse pulseb ibias_gm vctrl vdd vss gm_pump
xfilter vctrl preset vsearch vdd vss loop_filter

* oscillator
nvco vp vn vctrl vco
.model vco vco_behavioural f0=4.0e9 v0=0.8995 kv=-200e6 amplitude=0.5 vcm=0.9 rout=200

* loads of the transistor loop
* divider and output buffer inputs on the tank, pfd and div2_tspc on the reference
cl_vp vp vss 20f
cl_vn vn vss 20f
cl_clk clk vss 10f
cw_vp vp vss 15f
cw_vn vn vss 15f
cw_clk clk vss 8f
cw_clkb clkb vss 4f
cw_hp hp vss 2f
cw_hn hn vss 2f
cw_pulse pulse vss 3f
cw_pulseb pulseb vss 3f
cw_vctrl vctrl vss 20f
cw_ibias_vco ibias_vco vss 5f
cw_ibias_diva ibias_diva vss 5f
cw_ibias_divb ibias_divb vss 5f
cw_ibias_gm ibias_gm vss 5f
cw_ibias_cp ibias_cp vss 5f
cw_ibias_buf ibias_buf vss 5f
cw_vsearch vsearch vss 5f

* dividers, unused in sub-sampling mode
* xspice delays default to 1 ns, so every one is set here
evco_difference vco_difference 0 vp vn 1
aadc_vco [vco_difference] [vco_digital] adc_zero
aadc_ref [clk] [ref_digital] adc_half
adiv32 vco_digital fb_digital divide_32
adiv_ref2 ref_digital ref2_digital divide_2
adiv_fb2 fb_digital fb2_digital divide_2
adac [fb_digital ref2_digital fb2_digital] [fb125 clk_ref2 clk_fb2] dac_rail
.model adc_zero adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1p fall_delay=1p)
.model adc_half adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01} rise_delay=1p fall_delay=1p)
.model divide_32 d_fdiv(div_factor=32 high_cycles=16 i_count=0 rise_delay=1p fall_delay=1p)
.model divide_2 d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=1p fall_delay=1p)
.model dac_rail dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p)

* both filter capacitors start at vctrl_start
.ic v(vctrl)={vctrl_start} v(xfilter.vc)={vctrl_start}

.options method=trap
.control
set num_threads=1
pre_osdi vco_behavioural.osdi
save v(vp) v(vn) v(clk) v(vctrl) v(hp) v(hn) v(pulse) v(fb125) v(clk_ref2) v(clk_fb2)
tran 1p 1.5u 0 5p
meas tran fb125_period trig v(fb125) val=0.9 rise=100 targ v(fb125) val=0.9 rise=101
meas tran clk_ref2_period trig v(clk_ref2) val=0.9 rise=50 targ v(clk_ref2) val=0.9 rise=51
meas tran clk_fb2_period trig v(clk_fb2) val=0.9 rise=50 targ v(clk_fb2) val=0.9 rise=51
rusage time
rusage traniter
rusage accept
rusage rejected
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata lock.dat v(vp) v(vn) v(clk) v(vctrl)
quit
.endc
.end
