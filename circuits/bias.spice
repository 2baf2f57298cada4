.subckt bias EN IBIAS_VCO IBIAS_DIVA IBIAS_DIVB IBIAS_GM IBIAS_CP IBIAS_BUF VSEARCH VDD VSS

* enable inverter
* minimum logic sizes
xinvp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* constant-gm core
* runs at 100 ua, four times each output's 25 ua, so that its loop settles the ~50 pf of mirror gates
* on pbias four times faster after the kick (95% of the tank's amplitude 0.32 us after EN at tt against
* 1.0 us at 25 ua); every device is repeated four times, so the current density and the outputs stay as before
* lvt, about 0.8 v source-gate at 25 ua a copy; l=4 keeps the outputs within 3% from 0.6 v to vdd-0.4 v
xp1 nbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 m=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp2 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 m=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
* w/l 4, about 0.2 v overdrive at 25 ua a copy
xn1 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* k = 4 against xn1
xn2 pbias nbias nsrc VSS sky130_fd_pr__nfet_01v8 w=8 l=2 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
* four of the 4 kohm resistor that set 25 ua; same type as the loop filter resistor, so gm r tracks
xrs1 nsrc VSS VSS sky130_fd_pr__res_high_po_1p41 l=15.3
xrs2 nsrc VSS VSS sky130_fd_pr__res_high_po_1p41 l=15.3
xrs3 nsrc VSS VSS sky130_fd_pr__res_high_po_1p41 l=15.3
xrs4 nsrc VSS VSS sky130_fd_pr__res_high_po_1p41 l=15.3
cw_pbias pbias VSS 5f
cw_nbias nbias VSS 5f

* start-up
* a kick pulls pbias down until a copy of the core's current passes a fixed sink; the core's own
* regeneration from a few ua into the mirror gates had taken 2 us to bring the tank to 95%.
* copy of one unit pair, 12.5 ua in operation; the sink is 16% to 47% of it over the corners, so the kick
* always ends, and the core's loop carries the rest
xssense sense pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* two l=8 in series, held on while enabled, sink 2.0 ua at ss_hot to 5.9 ua at ff_cold (a single l=20
* device is not usable: the kit's model for it carries 0.6 ma at 110 c)
xssink1 sense EN ssk VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xssink2 ssk EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* clears the sense node while disabled, so the kick starts at once on enable
xsclr sense enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* nor of sense and enb drives the kick; minimum logic sizes, pull-up doubled for the series pair
xsp1 xsm enb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp2 xs sense xsm VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn1 xs sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsn2 xs enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* about 0.5 ma at full gate drive slews pbias's 50 pf in under 100 ns
xskick pbias xs VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down clamps
* minimum logic sizes
xpoff pbias EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnoff nbias enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs
* 200 ua for the oscillator's tail diode, eight copies of xp2
xovco IBIAS_VCO pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 m=32 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 25 ua each, copies of xp2
xodiva IBIAS_DIVA pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xodivb IBIAS_DIVB pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xogm IBIAS_GM pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xocp IBIAS_CP pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xobuf IBIAS_BUF pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* search level
* vsearch must fall with temperature as a fixed band's lock voltage does (about -1.9 mv/k) and hold
* over process and supply. a wide shunt in moderate inversion gives a process-stable gate-source
* voltage with a negative slope, the divider scales it, and a small ptat current pushed into the tap
* steepens the slope to match.
* 500 ua at tt, charges the loop filter's 48 pf and 1.2 pf during preset, so that vctrl settles within 1 mv
* of vsearch at most 279 ns after preset over the corners, before the search's first window at 368 ns
xosrc VSEARCH pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 m=80 ad=2.9 as=2.9 pd=20.58 ps=20.58
* about 0.15 ua/sq, below the zero-temperature-coefficient point at every corner
xshunt VSEARCH sg VSS VSS sky130_fd_pr__nfet_01v8 w=1600 l=0.5 nf=32 ad=232 as=246.5 pd=1609 ps=1710
* 25 ua ptat, a copy of one output
xpush sg pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* about 7 kohm each, ratio and push set 1.07 v at -40 c and 0.80 v at 110 c at tt; the low
* impedance keeps the shunt's gate fast, so vsearch does not overshoot after a preset
xr1 VSEARCH sg VSS sky130_fd_pr__res_high_po_0p35 l=7
xr2 sg VSS VSS sky130_fd_pr__res_high_po_0p35 l=7.25
cw_sg sg VSS 5f
cw_vsearch VSEARCH VSS 5f

.ends bias
