.subckt lulsa_top REF OUTP OUTN CLK_REF2 CLK_FB2 EN PRESET FLL_EN SS_EN B0 B1 B2 VDD VSS

* bias
xbias EN ibias_vco ibias_diva ibias_divb ibias_gm ibias_cp ibias_buf vsearch VDD VSS bias

* reference
xref REF clk clkb VDD VSS ref_buffer
xref2 clk CLK_REF2 VDD VSS div2_tspc

* sub-sampling path
xsspd vp vn clk clkb hp hn VDD VSS sspd
xpulser clk SS_EN pulse pulseb VDD VSS pulser
xgm hp hn pulse pulseb ibias_gm vctrl VDD VSS gm_pump
xfilter vctrl PRESET vsearch VDD VSS loop_filter

* oscillator and output
xvco vp vn vctrl B0 B1 B2 EN ibias_vco VDD VSS vco_lc
xcoil vp vn VSS coil_pi
xbuffer vp vn OUTP OUTN ibias_buf VDD VSS cml_buffer

* divide by 32
xdiva vp vn div2p div2n ibias_diva VDD VSS div2_scl_a
xdivb div2p div2n div4p div4n ibias_divb VDD VSS div2_scl_b
xlevel div4p div4n div4 VDD VSS cml2cmos
xdiv8 div4 div8 VDD VSS div2_tspc
xdiv16 div8 div16 VDD VSS div2_tspc
xdiv32 div16 fb125 VDD VSS div2_tspc
xfb2 fb125 CLK_FB2 VDD VSS div2_tspc

* frequency-locked helper
xpfd clk fb125 up upb dn dnb FLL_EN VDD VSS pfd
xpump up upb dn dnb FLL_EN ibias_cp vctrl VDD VSS cp_helper

* estimated wire loads
* tank routing reaches the divider, buffer and sampler about 150 um apart
cw_vp vp VSS 15f
cw_vn vn VSS 15f
cw_clk clk VSS 8f
cw_clkb clkb VSS 4f
cw_hp hp VSS 2f
cw_hn hn VSS 2f
cw_pulse pulse VSS 3f
cw_pulseb pulseb VSS 3f
cw_vctrl vctrl VSS 20f
cw_div2p div2p VSS 4f
cw_div2n div2n VSS 4f
cw_div4p div4p VSS 3f
cw_div4n div4n VSS 3f
cw_div4 div4 VSS 3f
cw_div8 div8 VSS 2f
cw_div16 div16 VSS 2f
cw_fb125 fb125 VSS 4f
cw_up up VSS 3f
cw_upb upb VSS 3f
cw_dn dn VSS 3f
cw_dnb dnb VSS 3f
cw_vsearch vsearch VSS 5f
cw_ibias_vco ibias_vco VSS 5f
cw_ibias_diva ibias_diva VSS 5f
cw_ibias_divb ibias_divb VSS 5f
cw_ibias_gm ibias_gm VSS 5f
cw_ibias_cp ibias_cp VSS 5f
cw_ibias_buf ibias_buf VSS 5f

.ends lulsa_top
