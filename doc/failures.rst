Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Attempts at a specification limit
that was missed are marked as such, because only a recorded attempt counts toward calling a limit out of
reach. All runs are schematic simulations unless an entry says otherwise.

Oscillator
----------

No oscillation at 1.35 mA
   The first core used standard-threshold devices. At 0.9 V of gate drive the NMOS carries about
   49 uA/um and the PMOS about 9 uA/um, so the tail was pushed into triode. The core now uses lvt devices.

Tail dead at the start of a transient
   With ``uic`` the 0.8 pF filter on the tail gate charged from 25 uA in about 27 ns. Benches now solve
   the operating point with the tank unbalanced by ``.ic`` and never use ``uic``.

Varactor tuned the wrong way
   With the gate on the tank and source, drain and well on VCTRL, inversion only began above 1.3 V at a
   0.9 V tank common mode, and Kv was positive over 0.4 to 1.3 V. The varactor gate is now AC-coupled
   from the tank through 1.6 pF and biased to VSS through about 27 kohm, with source and drain on VCTRL
   and the well on VDD. A higher VCTRL inverts more of the channel, so Kv is negative as the loop needs.

Band range too wide
   Kv reached about -450 MHz/V. The bank and the varactors were scaled by about 0.7.

Low-band swing of 0.77 V at ss_hot
   The bank switches' on-resistance loaded the tank. Their widths were doubled.

Real loads heavier than estimated
   The divider, buffer and sampler pulled the frequency down by about 1.2% against the 40 fF a side that
   was first assumed. The fixed capacitor was re-centred.

Room below VSEARCH thin at ss_hot
   The varactors saturate near 1.3 V at ss_hot, leaving 35 MHz against the 32 MHz the search needs. An
   hvt share of the varactor lifted it to 37.5 MHz (oscillator bench, ss_hot, run outside sign-off).
   The margin is still small.

Kv above the plan
   The vco bench at tt measures about -400 MHz/V at 4 GHz against the -200 MHz/V of the plan. The
   pump's Gm is set from the measured Kv and tank amplitude so the loop gain holds its planned value.

Band chosen at one temperature out of range at the other (first attempt at the drift room)
   A fixed band's lock voltage falls by about 0.34 V from -40 to 110 C at tt (band 3 of the first cut
   locked at 0.815, 0.620 and 0.405 V at -40, 27 and 110 C), and the first cut's bands spanned about
   220 MHz over 0.4 to 1.3 V. With VSEARCH fixed at 1.1 V, band 6 chosen at 110 C stayed at 4.022 GHz at
   -40 C with VCTRL at 1.3 V. Even a VSEARCH that tracks the drift would have left only 26 to 51 mV of room
   in the worst case of the search (the target 32 MHz below to one step plus 32 MHz above the band at
   VSEARCH), from a model of the search over the tuning curves at -40 and 110 C (scratch runs of the
   oscillator bench deck at tt, outside sign-off). The varactor is now 1.5 times wider, with its coupling
   capacitor and gate bias scaled to match, and the bank 0.77 times smaller (steps of about 50 MHz). Kv at
   the lock point is -595 MHz/V at tt, each band spans 340 to 430 MHz, and the same model, with the
   largest step of the bank, leaves 121, 106 and 76 mV at tt, ss_hot and ff_cold. Half of the drift is
   the varactor's threshold shift, so in volts it hardly shrinks (0.27 V at tt). The drift room that the
   oscillator bench measures is 152, 153 and 211 mV at the three corners, and 171 and 135 mV at tt with
   VDD at 1.71 and 1.89 V, 110 mV at ss_hot with 1.89 V and 164 mV at ff_cold with 1.71 V
   (``signoff sim`` with ``--at vdd``).

VSEARCH fixed while the lock voltage drifts
   The shunt regulator ran its NMOS near the zero-temperature-coefficient point, so VSEARCH stayed at
   1.10 V from -40 to 110 C. A gate-source voltage in weak inversion falls by only 0.4 to 0.8 mV/K here,
   because the bias current rises with temperature, so scaling it to the needed slope puts VSEARCH near
   1.2 V. The shunt is now a wide device in moderate inversion, which holds its gate-source voltage within
   about 10 mV over process, and a 25 uA PTAT current pushed into the divider tap steepens the slope.
   VSEARCH is 1.07 to 0.80 V from -40 to 110 C at tt (-1.77 mV/K), and sits 30 mV higher at ss_hot and
   30 mV lower at ff_cold, within the window that the model above allows.

Bank centred low after the widening
   With the widened bands, ss_hot locked in band 7 at both temperature extremes, so the slow corner had no
   band in reserve above the one it used (oscillator bench, ss_hot). The fixed capacitor was reduced from
   0.43 to 0.40 pF, which raises the bank by about 65 MHz. ss_hot now locks in band 6 and ff_cold in band 1,
   with the floor 102 MHz under 3.92 GHz at ff_cold and the ceiling 187 MHz over 4.08 GHz at ss_hot.

Filter still charging when the search counts
   C1 charged through the 10 kohm zero resistor. It now has its own preset gate from VSEARCH. The
   standard-threshold gates barely conducted at a mid-rail VSEARCH (C1 still 0.1 V short 400 ns after
   PRESET at tt and -40 C), so both gates are lvt. VSEARCH's 500 uA source then sets the slew, and a
   30 kohm divider left the shunt's gate so slow that VSEARCH overshot by 0.13 V. With a 7 kohm divider,
   C1 comes within 5 mV of VSEARCH 70 to 180 ns after PRESET, from 0 V, in a deck of bias and loop_filter
   alone with 2 pF on VCTRL (tt, ss_hot and ff_cold process and supply at -40 and 110 C, outside
   sign-off). The slowest case, ss at -40 C, settles about 50 ns after the first search window opens.

Dividers
--------

SCL dividers never started in simulation
   Both stages are exactly symmetric and ngspice is noiseless, so they sat at their balance point. The
   divider bench injects a 0.5 ns current kick into one output of each stage, and the loop bench starts
   the stages from an unbalanced operating point.

No regeneration in the first latches
   With these models the nfet_01v8 at L = 0.15 um needs 0.8 to 0.9 V of gate drive, so the latch gain was
   below one and a static latch lost its state. The track and hold pairs are now lvt devices of 10 to
   16 um.

No headroom for div2_scl_b's clock pair
   Its clock and data common modes were equal. div2_scl_a now has a 300 ohm common load resistor per latch
   that lowers its output common mode, and div2_scl_b has a standard-threshold clock pair under lvt data
   pairs.

BSIM4 stopped on a non-positive mobility
   nfet_01v8 at w = 6 um, l = 0.15 um with nf = 3 at tt (nf = 2 at ff) stopped with "u0 at current
   temperature is not positive". The device was changed to w = 4 um, nf = 2, and every distinct device
   of the divide chain was simulated alone at five corners.

cml2cmos coupling capacitor shorted
   An inner node named ``inp`` was the port INP, because SPICE names are case-insensitive. The inner
   nodes were renamed.

div2_tspc stalled at 1.5 GHz at ff_cold
   An l = 1 um keeper on the first dynamic node held it near 0.9 V. The keepers on both dynamic nodes
   are now l = 2 um.

div2_tspc lost its state through a 2 us stop
   Without keepers, the stage at ff, 1.89 V and 110 C made 9 false transitions with its clock held low and
   1 to 2 with it held high. With the keepers it makes none at tt, ss_hot and ff at 110 C, and toggles on
   each of the four clock edges after the stop (scratch decks, run outside sign-off).

Divide chain divided by 48 at ss, 1.71 V and -40 C
   At that corner (res and cap high, coil Q 10) the chain bench, added for this case, counted 96 tank
   periods a CLK_FB2 period at 4.0 GHz against 64 and lost CLK_FB2 at 4.6 GHz on 3029708, so the band
   search, the helper loop and the lock windows would all have acted on a wrong frequency. The SCL stages
   divided correctly. There were two causes. cml2cmos's self-biased inverter, biased at its trip point, had almost no overdrive at that
   corner and no gain at 1 GHz (0.38 V in, 0.35 V out), so its output swung from 0 to 1.37 V with 20-80%
   edges of 175 and 148 ps. And div2_tspc, driven alone by a pulse source, divided by 3 from 1.2 GHz with
   50 ps edges and from 1.5 GHz with 20 ps edges, because its series pmos pair (1 um) raised node a to
   only 1.08 V within a 333 ps low half against the node's keeper. Attempts that missed, in scratch decks
   of the chain bench's deck at that corner:

   - cml2cmos with standard 1/2 um input inverters and the old buffer divided 4.6 GHz by 128.
   - An lvt input nmos on the old div2_tspc gave full swing and 80 ps edges, but two of the four versions
     tried (lvt also in the second stage, or an lvt pmos) still divided 4.6 GHz by 96, from div2_tspc's own
     limit.
   - div2_tspc's keeper on node a at l = 4 um divided by 3 from 1.2 GHz even with 40 ps edges, and the pmos
     pair at 1.5 um divided by 3 at 1.8 GHz with 80 ps edges.
   - The 2 um pmos pair behind the old cml2cmos stopped the chain at 4.6 GHz, since the heavier clock input
     cut cml2cmos's swing to 0.88 V.
   - A 1/2 um first buffer stage ahead of the 2/4 um one made cml2cmos's output overshoot to 1.973 V at ff,
     1.89 V and -40 C, past the devices' 1.95 V.
   - Without the cross-coupled pair the chain failed at 5.5 GHz, and with 1/2 um input inverters at 5.8 GHz.

   cml2cmos now takes both CML phases through AC-coupled self-biased inverters with an lvt nmos (1.5/3 um),
   a second inverter each, a weak cross-coupled pair between them and a two-stage buffer from the INN side
   (0.5/0.7 um, whose small pmos holds the overshoot to 1.941 V, then 2/4 um). div2_tspc's input pmos pair
   is 2 um, and the stage alone divides by 2 to 2.2 GHz with 80 ps edges at that corner. The chain divides
   a 5.8 GHz tank there. The chain bench counts 64 in every period at 3.4, 4.0 and 4.6 GHz at the three
   sign-off corners, at ss and 1.71 V and at ff and 1.89 V at -40, 27 and 110 C, and at the four crossings
   (``signoff sim`` and ``python3 benches/crossings.py --bench chain`` on the circuits of 26d9bbe).
   With the reference stopped for 2 us high or low, with either output state, at tt, ss and ff at 110 C,
   the CLK_REF2 stage made no crossing during the stop and toggled on each of the 8 clock rises after it
   (scratch deck, run outside sign-off).

Drawn divider
-------------

CKP and CKN shorted in the first LVS run
   Netgen refused the first extraction of ``layout/div2_scl_a.tcl`` because the two clock ports were one net.
   There were two causes. The procedure that draws a metal3 wire put a via2 at both of its ends, so the
   CKP wire dropped a via onto the master's hold-gate bar (CKN) where it turned, and the four latch-to-latch
   wires would have dropped theirs onto the hold pair's source track. Each wire now takes its vias only at
   the ends that it joins. The gate bars of a row also joined every finger between their ends, so in the
   clock pair's interleaved row every gate reached both the track bar above and the hold bar below. Each bar
   now joins only its own fingers. The next run passed LVS, and DRC had found nothing in either run.

Extracted divider twice as slow to simulate
   Magic extracts each finger of a drawn transistor as a device of its own, so the extracted div2_scl_a
   holds 101 transistors where the schematic holds 19 with fingers. Every bench that hangs it on the tank
   slowed down: one vco band (seven VCTRL points in one ngspice process, tt) took 58.6 CPU-s against 27.0 s
   with the schematic, the vco bench 956 s against 452 s, and the divider bench 235 s against 140 to 181 s.
   That would have taken the sign-off to about 300 CPU-minutes. ``layout/merge_fingers.py`` now merges the
   fingers that share model, length, gate, bulk and both channel nets into one device with nf fingers,
   adding widths, areas and perimeters and keeping every capacitor, and the configurations name that netlist
   as the project's own extraction, which signoff matches against the schematic. The same band run took
   28.7 s, and its frequencies at the seven points agreed with Magic's netlist within 0.03 MHz (3985.750
   against 3985.748 MHz at 0.4 V); the schematic, which lost its estimated wire loads, runs 9.6 to 12.5 MHz
   higher there. The divider bench on the merged netlist took 96 to 114 CPU-s a corner.

Sub-sampling path
-----------------

Long PMOS devices starved
   At L of 0.5 um and more, pfet_01v8 needs 1.1 to 1.4 V of gate drive at microamp currents, so the pump's
   tails and several bias mirrors fell into triode. Every long analog PMOS is now pfet_01v8_lvt, whose
   models start at L = 0.35 um. pfet_01v8 is kept at L = 0.15 um for logic and switches.

Sizes that stop the simulator
   nfet_01v8 at w = 6 um with nf = 2 to 4, and nfet_01v8_lvt at w = 4 um with nf = 2 or 4, stop ngspice
   with "u0 at current temperature is not positive" at some corners. Every size in the sub-sampling path
   was run in an operating point at the three corners.

Pass-gate pins swapped
   In ref_buffer and pulser the always-on pass gates had gate and source exchanged, which gave a 70 ps
   edge. The gates now sit on the rails.

Pulser latched at ff_cold
   A keeper overpowered the NOR's series PMOS and held PULSE low. The keeper was removed.

Tracking lag from the pump's input gates
   The pump's input gates added about 65 fF to the 50 fF hold capacitor and gave about 60 ps of lag. The
   input pair was reduced to w = 4 um, l = 0.5 um.

Bisection bracket lost at ss_hot
   The sampling skew fell below -25 ps at ss_hot. The switches were widened to w = 8 um, which brought it to
   -21.6 ps.

Pump mirrors too slow for the pulse
   Output mirrors of l = 4 um settled in 2 to 3 ns of the 4 ns pulse and delivered about 40% of the
   charge. They are now l = 1 um. The cost is a standing offset of about +0.1 uA at OUT = 0.9 V, worth
   1.4 to 1.9 ps of static phase error before mismatch. Cascoded mirrors would remove it.

Reference spur from the sampler's load
   The lock runs showed a 125 MHz phase pattern of 1.8 to 2.4 ps peak to peak on the tank's rising
   crossings, a spur of -42.0 dBc at tt, -43.4 at ss_hot and -41.1 at ff_cold. While a main sampler
   tracks, its hold node also carries the pump's input gate, and the dummy's hold node did not, so the
   tank's load changed every half reference cycle. The tank pattern bench holds VCTRL with a bench
   source, so the pump's current cannot reach the oscillator, and it reproduced the pattern from the
   load alone. The dummy hold nodes now carry a copy of the pump's input pair with its degeneration,
   tails and drain diodes, biased from a resistor under a copy of the pump's tail diode.

   The first attempt placed that resistor between VDD and the diode, so the dummy pair carried no
   current. Its gates then loaded the dummy hold nodes with about 2.8 fF against the 8.5 fF of the
   pump's input device (operating point at tt), and the spur fell only to -48.8 dBc at tt, -48.2 at
   ss_hot and -53.0 at ff_cold (an earlier version of the bench, without the reference placed near
   lock). With the resistor under the diode the dummy pair carries 10.07 uA against the pump's
   10.21 uA at tt.

   The figures below are from the tank pattern bench (``make tank-pattern``, schematic) with the
   sampler before the change (sspd as in commit 3feb30b) and after it (commit dee9c61). Peak to peak is
   that of the crossing times averaged over the reference phase, and the spur is 20 log10(beta/2) of
   the fundamental.

   ========  =============================  =============================
   Corner    Before: pp, fundamental, spur  After: pp, fundamental, spur
   ========  =============================  =============================
   tt        1.71 ps, 0.646 ps, -41.8 dBc   0.34 ps, 0.168 ps, -53.5 dBc
   ss_hot    1.74 ps, 0.658 ps, -41.7 dBc   0.61 ps, 0.246 ps, -50.2 dBc
   ff_cold   1.76 ps, 0.686 ps, -41.3 dBc   0.24 ps, 0.115 ps, -56.8 dBc
   ========  =============================  =============================

   With the widened bands of the later oscillator (commit c7b376d merged, run on commit 377ad92) the
   same bench reads -53.7 dBc at tt, -50.2 at ss_hot and -56.0 at ff_cold after the change.

   What is left is mostly a phase step at each clock edge rather than a slope between them, that is a
   kick as one sampler connects and the other lets go. It depends on where the sampler holds, and the
   bench places the sampling instant within 1 to 8 ps of the tank's rising crossing, without the
   sampler's skew. The kick has not been traced further. CLK and CLKB come from drivers of different
   strength with different loads, so their edges are not alike, and the reference buffer has not been
   changed.

Helper loop and bias
--------------------

Up and down mismatch of the helper pump
   Mirrors of l = 1 um and a 3% drain-voltage offset gave 6 to 8% DC mismatch at OUT = 0.4 V. Mirrors of
   l = 4 um and a 1.5% narrower source device brought it under 4%. In switching, the dummy buffer still
   sits 70 to 185 mV from OUT while one source is on, and the charge mismatch reaches 17% at OUT = 1.3 V
   at ss_hot. The helper is off in lock, so this does not reach the static phase error.

CML buffer tail out of saturation at ss_hot
   With a standard-threshold input pair the tail node sat at 0.1 to 0.2 V and the current fell to 2.07 mA.
   The input pair is now lvt.

VSEARCH from a resistive divider
   A divider moved by 55 mV with VDD alone. VSEARCH now comes from a shunt regulator that scales one NMOS
   gate-source voltage by 1.37.

PFD nodes floating through a reference stop
   The dynamic nodes floated for the whole of a missing-reference interval, which risks a false UP or DN at
   110 C. Weak keepers were added, at the cost of about 70 ps of minimum pulse width.

Whole loop
----------

Oscillator start with a large tank imbalance
   The first loop runs started the tank from a 0.4 V imbalance set by ``.ic``. Since the coil is a short at
   DC, the operating point carried 110 mA through it, the first cycles swung from -0.4 to 2.3 V, and one
   band's run collapsed its time step near 55 ps. The benches now start the tank from a 20 mV imbalance.

Static error read against the wrong instant
   The behavioural loop at tt settled at -14.3 ps from the sampler gate's VDD/2 crossing, which is the
   sampler's own skew (-14.2 ps at tt). The lock figures of the transistor loop are taken from the
   effective sampling instant, as the design review asks. The behavioural loop's script still measures from
   the gate crossing and fails its own 10 ps check for that reason.

Cycle slip from a 2 MHz start offset
   With an early draft of the pump, the behavioural loop slipped cycles from a 2 MHz start offset, because
   the pump saturates beyond about 0.1 V and corrects only about 0.6 ps a reference cycle against 4 ps of
   drift. Frequency acquisition is the helper loop's task, so the lock runs start within 0.3 MHz.

Cycle slips at ss_hot and ff_cold (first attempt at the lock row at every corner)
   The first lock runs preset VCTRL from tuning runs in which an ideal source held VCTRL. In the lock run
   the tank's start drew charge from the filter and VCTRL fell by about 55 mV, so at the handover the
   oscillator ran 13.6 MHz fast at ss_hot and 7.4 MHz fast at ff_cold. The pump saturates beyond about
   0.1 V of held difference, so the sub-sampling path could not pull that in, and both runs slipped cycles
   for the whole 800 ns (largest error over the last 20 cycles 121.7 ps at ss_hot and 121.2 ps at
   ff_cold). At tt the same start left 19 MHz and the loop still locked, to 1.8 ps. The preset is now
   corrected from runs of the whole deck with the sub-sampling path still off, until the oscillator is
   within 0.5 MHz of 4.000 GHz at the handover. Frequency acquisition beyond that is the helper loop's task.

Slips after the start at every corner (second attempt at the lock rows)
   With the corrected preset, a handover at 33 ns and a start 80 ps late, the loop slipped cycles at tt,
   ss_hot and ff_cold (loop bench, ``signoff sim``, all three corners). At constant VCTRL and amplitude
   the oscillator kept drifting after its start, by -7 MHz over 200 ns at tt and +7 MHz over 90 ns at
   ss_hot. The varactor gates are AC-coupled and biased through 27 kohm, so their bias settled with a time
   constant of 45 to 70 ns. The pump gives at most about 2.5 uA, which moves the 30 pF integrating
   capacitor too slowly to follow such a drift, and an 80 ps start left only 45 ps before the detector's
   sign turns. The gate bias resistors are now about 5 kohm (time constant about 13 ns, 4% of the tank's
   Q), the handover is at 41 ns, and the start is placed 55 ps late. With these changes the third attempt
   locked at all three corners in the sign-off run (largest error over the last 20 cycles 4.97 ps at tt,
   7.05 ps at ss_hot and 4.50 ps at ff_cold).

Intermediate loop with the transistor oscillator slips cycles
   ``benches/loop_transistor_vco.sp`` (transistor oscillator and output buffer, XSPICE dividers, transistor
   sub-sampling path, tt) was run twice with a preset set by hand. From VCTRL = 1.03 V it slipped cycles
   with FB125 at 8.030 ns (the oscillator 15 MHz low on average), and from 1.09 V with FB125 at 8.083 ns.
   The cause is the same as at ss_hot and ff_cold in the whole loop: the preset does not account for the
   charge that the tank's start draws from the filter. The deck still needs the loop bench's preset
   correction, and it is listed as open.

Measuring window past the end of the record
   The loop bench's last window ended at the requested stop time, which ngspice had rounded down in the
   record, so the power measurement refused it and the first lock runs ended without figures. The window
   now ends at the last sample.

XSPICE instance read as a diode
   An XSPICE instance named ``dbridge`` was read as a diode, because ngspice takes the element type from
   the first letter. Every XSPICE instance now starts with ``a``.

Handover outside the sub-sampling loop's pull-in at ss_hot (cold start)
   The helper's first pulses, from whatever phase FB125 has against the reference when FLL_EN rises, carry
   VCTRL by up to 0.8 V and leave charge on C1, which flows back through R while the PFD holds VCTRL at the
   frequency. With FLL_SETTLE_CYCLES at 32 (0.51 us) against R C1 of 0.62 us at ss_hot, the handover left C1
   2.4 to 12.8 mV above VCTRL over the helper's 32 starts, and once VCTRL had settled onto it the tank was 1.3
   to 6.9 MHz slow (3.5 MHz at tt and 1.3 MHz at ff_cold at worst; ``python3 -m model`` with the package of
   9c5bf03 on the corners of the model bench run on af33159). The whole transistor deck, held for 64
   reference cycles with both pumps off and then released into the sub-sampling loop (``make handover`` at
   ss_hot), slipped 5 and 6 times in 128 cycles from 4.89 MHz slow and 6 times from 6.99 MHz fast, from two
   reference phases each, and never held its error within 10 ps (baf1dba with the bench of 99f7edf). From
   1.80 MHz slow it slipped once from a start 89 ps late and was still 12.6 ps off after 128 cycles, while
   from 2.08 MHz fast it held within 7.0 ps without a slip (99f7edf). The model released from the same states
   slipped and held exactly where the transistors did in all eight runs, so its account of slipping is not
   kinder than theirs. The cold start of 9.02 us that the model gave at ss_hot came from the one start of the
   helper that the tank's count since reset gave, and from a PFD started half a reference period early (Loop
   model, below). With the starts swept, the model never holds the error within 10 ps at ss_hot. The pump's
   mean charge over a VCO period (+0.45 fC a cycle at ss_hot, +4.0 fC at most and -2.7 fC at least, in the
   characteristic of the model bench run on af33159) was left as it is, because the handover now leaves the
   tank well inside the pull-in.

   FLL_SETTLE_CYCLES is now 128 (2.05 us, 3.3 R C1 at ss_hot). The worst handover leaves C1 0.19, 0.94 and
   0.02 mV above VCTRL and the tank 0.10, 0.51 and 0.01 MHz slow at tt, ss_hot and ff_cold, the cold start is
   8.85, 8.45 and 8.49 us and the relock 0.808, 0.664 and 0.920 us (model bench, ``signoff sim`` on
   af33159). Released at ss_hot from the state of the mended handover (``make handover`` on af33159, aimed at
   the model's 0.51 MHz slow and read 0.14 and 0.15 MHz slow at the release, where the tank still moved by
   0.43 to 0.45 MHz over the hold's last 32 cycles), the whole deck locked without a slip from both phases
   and held within 6.8 and 3.8 ps over the last 20 of 128 cycles, as the model did. At tt (5afe579) and
   ff_cold (8ee877c), released 0.02 to 0.08 MHz slow from the mended handover, it locked without a slip from
   both phases, within 5.0 ps at tt and 6.3 ps at ff_cold. Aimed at 0.9 MHz slow and fast at ss_hot, the
   bound of ``handover_offset`` (8ee877c), it was released 0.55 MHz slow and 0.91 MHz fast and locked without
   a slip from both phases, within 7.0 ps.

Loop bench
----------

VCTRL read at the sampling instant
   In the first loop's lock transient VCTRL ended about 60 mV above its value at the handover, which read
   as the oscillator drifting by some 20 MHz after its start. VCTRL carries the varactors' current at twice
   the tank frequency, and the bench sampled it at each sampling instant, whose place in that ripple moves
   with the phase error, so the pull-in from 55 ps to 5 ps moved the sampled value by 65 mV. Averaged over
   each reference cycle, VCTRL at tt stayed within 1 mV of 1.003 V from the handover to the end, apart from
   the 5 mV that the pull-in itself took (loop bench at tt on the first-cut blocks, ``signoff sim``). With
   VCTRL held at 1.0 V by a bench source and the sub-sampling path off, the oscillator stayed within
   0.2 MHz of 4.0003 GHz from 17 to 200 ns, and the varactor gate bias, the tail and its gate, VSEARCH and
   the tank's common mode had settled within the first 30 ns (scratch deck, tt, outside sign-off). What
   does move after the start is VCTRL itself. The tank's start draws about 50 mV from C2 and the varactors
   within 2 ns, and VCTRL returns to C1's level through R with a time constant of 18 to 20 ns, because the
   varactors add about 1 pF to C2's 0.8 pF. The bench now records VCTRL as its mean over the reference cycle
   before each instant. No circuit was changed for this.

Slip after the handover with the widened varactor
   With the oscillator's wider varactor (Kv -591 MHz/V at tt), the first lock run at tt slipped cycles
   from the 55 ps start. The preset correction read the frequency from 25 to 47 ns, while VCTRL was still
   returning to C1's level, and reported -0.28 MHz, but the oscillator ran 2.6 MHz slow from the handover
   on. The error grew by 5 ps a reference cycle, faster than the pump's 6.5 fC a cycle could turn it.
   The preset correction then read the frequency over the last reference cycle before the handover only,
   and the next run at tt started 0.19 MHz slow and locked.

Drift after the start with the re-set pump
   With the pump's Gm re-set (charge slope -0.12 fC/ps at tt against -0.30 before), the lock runs at tt and
   ff_cold slipped cycles for their whole length although the preset left the oscillator within 0.11 MHz
   of 4.000 GHz over the last cycle before the handover. VCTRL then still lay 6 to 7 mV below C1, and it
   kept rising toward C1 through R with a time constant near 20 ns (C2 and about 1 pF of the varactors at
   VCTRL), so the oscillator slowed by about 4 MHz over the next 100 ns at Kv -590 MHz/V. The weaker pump
   could no longer hold the 55 ps start against that. This is the drift after the start: the oscillator's
   own tuning at a fixed VCTRL does not move. The preset correction now aims at the frequency that the
   oscillator settles at, the offset over the last cycle before the handover plus Kv times the gap
   between C1 and VCTRL there.

Step placed before the loop had settled
   In the first trimmed lock run the step came 40 reference cycles after the handover, while the pull-in
   from 55 ps was still ending (it took about 30 cycles at tt), and the 20 cycles before the step, which
   set the spur, the output figures and the settled error, held errors from 22 ps down to 4 ps. The
   periodic jitter read 14.4 ps there. After the pull-in the error also rings out over some 40 cycles
   (from 5 to 10 ps and back at tt on the widened varactor), so a step of a few ps inside the detector's
   linear range would be lost in that wander. The step is now 20 ps, 70 cycles after the handover, and
   the run goes on for 40 cycles after it. With only 32 cycles after the step, the last 20 cycles still
   held the response's overshoot at tt and the largest error read 12.4 ps.

Lock row missed after the step at tt (attempt at the lock rows on the re-set pump)
   With the preset aimed at the settled frequency, the loop locked at tt and ss_hot (loop bench,
   ``signoff sim``, commit before this entry). At tt the error before the step held 6.18 ps within a
   0.25 ps span, but 40 cycles after the 20 ps step it was still 3.5 ps above that, so the largest error
   over the last 20 cycles read 11.96 ps against the 10 ps row. The re-set pump makes the loop slower
   than the 40 cycles allow. At ss_hot the last 20 cycles read 5.17 ps, but the pull-in overshot to about
   -32 ps and had not settled by the step. ff_cold has not been run with this preset. The run after the
   step must be longer, or the step smaller, before the rows can hold.

Model agreement on the trimmed lock run (first and second attempts at the row)
   With the pump before its Gm was re-set and a 20 ps step 40 cycles after the handover, the model's and
   the transistors' responses differed by 31% of the step at tt and 29% at ss_hot (loop bench, ``signoff
   sim``). On the re-set pump, with the step 70 cycles after the handover, they differed by 19.6% at tt
   and 144.7% at ss_hot, where the pull-in had not ended by the step, and by 625% at ff_cold, where the
   run slipped cycles before the preset was aimed at the settled frequency.

Longer run around a 10 ps step (lock rows met, model agreement missed)
   The lock run now settles 90 cycles before the step and runs 60 after it, and the step is 10 ps, inside
   the detector's linear limits at every corner (-16.6 ps at ss_hot). In the CI run of 3855693 the lock
   rows read 9.37, 1.17 and 5.09 ps at tt, ss_hot and ff_cold, and the tank's spur -53.1, -54.9 and
   -56.0 dBc. The tt figure holds by only 0.6 ps, because the step's tail is still 3.0 ps above the settled
   error at the end of the run. The model's agreement, the third attempt at its row, read 27.97%, 148.2%
   and 17.47%. At ss_hot the pull-in from 54 ps overshot to about -53 ps and was still ending at the step,
   so the two responses start from different errors. At tt and ff_cold the transistors overshoot the step
   by 3.9 and 2.8 ps against the model's 1.2 and 1.5 ps, and the tail decays more slowly. The model takes
   C2 from the filter alone, while the varactors add about 1 pF at VCTRL (VCTRL returns to C1 with a
   20 ns time constant after the tank's start, against 8 ns for R and 0.81 pF). The next step is to
   measure the capacitance at VCTRL with the oscillator attached, carry it into the model, and start the
   ss_hot run nearer lock.

What the third attempt's run shows (analysis, no new attempt)
   The recorded runs of the CI run of 3855693 were read again, cycle by cycle (lock_errors.csv,
   lock_nodes.csv and step_response.csv of each corner). At tt the error before the step held 6.2 ps, and
   from the 40th cycle after the step it held 9.2 ps (within 0.2 ps), while VCTRL and C1 returned within
   0.1 mV of their values before the step. The loop therefore settled at an error 3 ps later than before
   the same step, which no linear loop with an integrator can do. Something outside the static
   characteristic moves the detector's zero: the cycle means recorded do not show what (the sampler's
   bias and input, the pump's dummy, the varactor gate bias and the tail return within a few mV), and
   the hold nodes, SN and the helper pump's idle state were not recorded. Before the step C1 was still
   charging at about 6 nA, so the loop had not quite settled either. At ff_cold the error before the step
   wandered from 7.2 to 3.4 ps over 60 cycles and went on doing so after it. Two effects that the model
   leaves out were tried on the recorded responses, offline: the sampler's AC coupling (the hold
   capacitor takes about 14% of a change from the 300 fF coupling capacitor, which recovers through
   130 kohm in about 46 ns) and about 1 pF of varactor at VCTRL. Together they bring ff_cold from 17.5%
   to 9.0% of the step, but tt only from 28.0% to 25.4%, since they cannot make the 3 ps shift. The next
   attempt records the hold nodes and the helper pump's output at each edge to find that shift, and
   measures the capacitance at VCTRL with the oscillator running. The trace that followed (settled error
   set by the solver's convergence at VCTRL, below) found that the detector's zero does not move: the
   shift came from the solver's tolerance at VCTRL, and the lock run is now solved at reltol 1e-4.

Settled error set by the solver's convergence at VCTRL (analysis, no new attempt)
   The shift was traced on copies of the recorded tt lock deck (schematic, tt, ngspice outside sign-off),
   each with 0 V sources in series with the outputs of gm_pump and cp_helper. To keep a run near 11
   CPU-minutes, the reference was placed 48 ps later than in the recorded run, so the first active error
   was 6.5 ps, and the step came 40 reference cycles after the handover with 50 cycles after it. Charges
   were integrated over 32 oscillator periods from the first rising tank crossing after each sampling
   instant, since a window of exactly one reference period ends at another point of VCTRL's 87 mV ripple.

   The detector has no memory. In every run the pump's charge per cycle followed one line, -0.100 to
   -0.103 fC/ps through a zero at 1.3 to 1.9 ps (0.04 fC rms about it), before the step and after it,
   and the held differential followed -29.6 mV/ps through a zero between -1.2 and -0.4 ps. What sets the
   settled error is the rest of the current balance at VCTRL. At the end of the runs gm_pump sank 20 to
   101 nA, C1 gave -3 to 14 nA through R and cp_helper sank 1.5 nA, so the remainder (varactors, C2, preset
   switches and wire) brought 13 to 92 nA into VCTRL. At the loop's detector gain of 12.6 nA/ps this
   places the settled error 1 to 7 ps from the pump's zero. The same balance on the recorded run, with
   the pump's charge taken from the measured characteristic, gives about 78 nA before the step and
   111 nA after it, 2.6 ps of the 3 ps shift. C1's slow tail, charging at 6 nA before the step and
   discharging at 7 nA after it, gives the rest.

   That remainder comes from the solver. Two runs of the same circuit, differing only in 0 V sources in
   series with the varactors, C2, R and the preset switches, took identical time points, parted by 12 uV at
   VCTRL within the first nanosecond, and settled at 9.44 and 3.87 ps with remainders of 88 and 13 nA. A
   0 V source in series with an output load, away from VCTRL, left the run unchanged to 0.01 ps. A series
   source adds its branch current to ngspice's convergence test. Without it, the node test lets the Newton
   iterations at VCTRL (0.94 V) stop once successive values differ by less than about 0.94 mV at the
   default reltol of 1e-3, while one picosecond of error changes the pump's charge by only 0.1 fC, or 56 uV
   on the 1.8 pF at VCTRL. A residual of a few nA in the charge balance at each time point acts like a leak
   into VCTRL, and at 12.6 nA/ps the loop reads it as several ps of static error. Which residual a run
   settles with depends on its path, so a step, which cannot move a physical lock point, moved it: against
   the same run without a step (9.20 ps), a -10 ps step ended at 6.33 ps and a +10 ps step at 9.44 ps, and
   on the other numerical path a +5 ps and a +10 ps step ended at 3.55 and 3.87 ps. The shift does not
   scale with the step.

   The copy was then run with reltol tightened to 1e-4, once without a step and once with a -10 ps step,
   each 30 cycles from the handover to the step's time and 40 after it (642 and 636 CPU-s for 601 ns,
   about 1.3 times the CPU time per simulated nanosecond at the default tolerance). The remainder fell to
   6 nA without the step and 8 nA after it, and the error without a step settled at 2.14 ps (0.22 ps span
   over the last 8 cycles), at the pump's zero. The step left no lasting shift. Its run differed from the
   one without a step by -2.6 ps at the deepest, 21 cycles after the step, and by -0.9 ps 36 cycles after
   it, where the model's response from the recorded run reads -1.0 ps. Over those 39 edges the two
   responses differed by at most 15.8% of the step, against 34.7% for the pair at the default tolerance.
   The oscillator's free-running phase is just as sensitive: the first active error was -0.9 ps at 1e-4
   against 6.5 ps at 1e-3. At 1e-4 the 0 V sources at the varactors and in the filter no longer matter:
   without a step that copy settled at 1.98 ps against 2.14 ps, with a remainder of 4 nA against 6 nA
   (646 CPU-s), where at the default tolerance the same pair had parted by 3.9 ps before the step. At
   reltol 3e-5 the remainder was 4.5 nA (980 CPU-s). That run's free-running phase reached the handover
   21 ps early, so its pull-in had not ended 40 cycles later (0.23 ps with C1 still charging at 29 nA),
   and its settled error could not be read.

   The fix belongs in the loop bench, not in the circuit. The lock run needs reltol of 1e-4 or tighter,
   and its settled error should be read only where a run at a tighter tolerance agrees within a few
   tenths of a picosecond. What remains of the model's disagreement is the transistors' deeper overshoot
   (2.6 ps against the model's 1.1 ps), which the previous entry puts down to the varactors' capacitance
   at VCTRL. Note that the loop reads 12.6 nA at VCTRL as 1 ps of static error, so a real leak of that
   size would move the lock point too. The recorded wander at ff_cold and the tails at the crossing
   corners were not rerun.

   Runs on the copy at the default tolerance, each with one change:

   ===================================================  ========  ==========================================
   Change on the copy                                   CPU time  Settled error at the end
   ===================================================  ========  ==========================================
   none, +10 ps step                                    632 s     9.44 ps (9.40 ps before the step)
   none, no step                                        614 s     9.20 ps
   none, -10 ps step                                    645 s     6.33 ps
   cp_helper's output into a copy of VCTRL, +10 ps      647 s     9.48 ps, within 0.4 ps of the unchanged
                                                                  run throughout
   NB held at 0.4499 V by a source, -10 ps step         656 s     6.51 ps, the same shift as with NB free
   0 V sources at the varactors and filter, +10 ps      724 s     3.87 ps
   0 V sources at the varactors and filter, +5 ps       742 s     3.55 ps
   0 V source in series with an output load, +10 ps     632 s     9.44 ps, identical to the unchanged run
   ===================================================  ========  ==========================================

   FLL_EN is low through the lock run, so the PFD is held in reset: UP and DN never rose above 2 mV and
   cp_helper's switches do not move. Its output carried 1.5 nA. The pump's dummy followed VCTRL within
   1.2 to 1.3 mV in every run, and its characteristic did not change, so gm_pump's slow nodes were not
   given a separate run. The sampler's coupling was tested only through NB; the shorter bias time constant
   was not run. The step is made as intended: the reference source delays every edge from the step on by
   exactly the step, and nothing else in the deck changes.

Start error short after the lock run alone was solved tighter
   With the lock run at reltol 1e-4 and the preset starts still at the default, the first active error
   read 46.7 ps at tt and 41.0 ps at ff_cold against the row's 50 ps (CI run of 4ea1657, ss_hot 51.2 ps).
   The reference is placed from the tank's phase in the last preset start, and the start-up of the
   oscillator took a different numerical path at the other tolerance, which moved the tank's phase at
   the handover by 8 to 14 ps. Every whole-deck run of the loop bench is now solved at reltol 1e-4, so the
   starts and the lock run take the same path up to the handover.


Loop bench in two runs
----------------------

Settling run stopped on its last read
   The window of the settling run's last read ran past the record's end, which ngspice rounds. It now ends
   at the record's own last time point.

Transistor run started in lock drifted off
   The first transistor run at tt, started at the pump's zero with VCTRL and C1 preset alike, drifted to
   -10.7 ps over its ten cycles in lock (model agreement 184%). The tank's start draws 50 to 86 mV from
   VCTRL through the varactors, VCTRL was still 8 mV under C1 at the handover, and its return with a time
   constant of about 21 ns sped the oscillator up. VCTRL now starts above C1 by a lift (69.8, 37.7 and
   113.5 mV at tt, ss_hot and ff_cold), so that it meets C1 at the handover.

Lift overshot at ss_hot
   The lift's first estimate, from the decay of the first run's gap, overshot by about two times at ss_hot,
   where the tank's draw spreads over about 20 ns, and the preset gave up after four runs with the
   oscillator 0.65 MHz off and VCTRL 5.1 mV from C1. The preset and the lift are now found together by
   Broyden's method on the settled offset and the gap at the handover.

Residual drift from the preset's tolerance
   At the 0.5 MHz tolerance of the whole lock run, a 0.18 MHz offset left a drift of about 0.1 ps a
   reference cycle at tt, which the ten cycles in lock show. The tolerance was set to 0.05 MHz, which took
   six of the six runs allowed at ff_cold (343 s of CPU), and is now 0.1 MHz, about 0.05 ps a cycle, with up
   to eight runs (five at ff_cold, ``signoff sim``).

Oscillator still speeding up at ss_hot
   At ss_hot the oscillator keeps speeding up after the handover with VCTRL held, by about 1 to 2 MHz over
   the first 100 ns. VCTRL, the tank's amplitude and common mode and the supply current are
   steady by then. Taking the preset's offset as the limit of the last three reference cycles' offsets
   brought the largest error in lock from 21.6 to 8.1 ps, but the drift is slower than that limit assumes.
   After the step the error runs on to -20 ps rather than returning, and the periodic jitter over the ten
   cycles in lock reads 7.4 ps. The five cycles before the handover are too few to settle these nodes, and
   more would lengthen every preset run as well. A scratch run of the transistor run's deck at ss_hot with
   SS_EN held low for 400 ns (ngspice, outside sign-off) showed the frequency rising from 1.1 MHz below
   4.000 GHz at 48 ns to 1.6 MHz above it at 288 ns, with VCTRL held within 0.5 mV. The varactor gates
   recover from -51 mV within about 100 ns, but the sampler's bias node NB falls from 407 to 391 mV during
   the tank's start and recovers to 417 mV only after some 250 ns, and the frequency follows it. Starting
   NB and the coupling nodes at their late levels with ``.ic`` (a second scratch run) did not remove the
   drift, because the tank's start pulls them down again. A stiffer NB, or a start long enough for NB to
   recover, is the likely fix. None was made, and the case is listed in the pending list.

Correction's sign hidden by the drift
   The correction's sign was first read from C1 over the three cycles after the step, which at ss_hot moved
   the wrong way because the loop was still correcting the drift (-1). It is now read from VCTRL's mean over
   each reference cycle, against the line through the four cycles before the step, and the bench prints
   beside it whether the error's magnitude has fallen after three cycles (not at ss_hot).

Model agreement after the step in lock (model_agreement)
   In the transistor run started in lock the model and the transistors differ by 28.2, 270.3 and 63.7% of
   the 10 ps step at tt, ss_hot and ff_cold (``signoff sim`` runs), against 21.0, 159.3 and 22.2% after the
   whole run's pull-in. Started near lock, the transistors recover more slowly than the model (at tt the
   error 8 edges after the step is -5.2 ps against the model's -2.3 ps), which the pull-in's slow tail had
   partly hidden. At ff_cold the error in lock still rises from 3.0 to 5.7 ps before the step, and at ss_hot
   the drift above dominates. This fits the varactor capacitance at VCTRL and the sampler's memory, which
   the model leaves out. The row stays open.

Filter re-set without the start's transients counted (model_agreement, attempt on the re-set filter)
   With the model given the capacitance at VCTRL and the sampler's memory and the filter re-set on it, the
   transistor run gave a model agreement of 13.67% at tt, 302.4% at ss_hot and 74.4% at ff_cold
   (``signoff sim`` of the loop bench on the three corners). At ff_cold the error still rose by about
   0.4 ps a cycle through the ten cycles before the step, from 2.4 to 6.3 ps, and the step's response
   carried that ramp on, and at ss_hot the drift above remained. The baseline was not settled, and the
   comparison read the ramp as the model's miss.

Preset that left out the varactor gates and the tank's common mode
   The preset search balanced VCTRL against C1 alone. The varactor gates, AC-coupled from the tank and
   held at VSS through 4.65 kohm, are left some mV off by the tank's start and return with a time constant
   of 13 to 19 ns, and they move the oscillator by about 0.8 of what VCTRL does, so the oscillator slowed
   by up to 1 MHz after the handover. The tank also started at 0.52 of the supply, moved by up to 75 mV as
   it settled, and the gates and the sampler's coupling nodes carried that step for 100 ns and more. VCTRL
   is now left above C1 by the gates' share of their bias so that the two returns cancel, the tank starts
   at the common mode that the bench measured, and from the second start run on the reference is placed as
   for the lock, since the sampler's phase against the tank moves the oscillator by about 0.1 MHz. The
   first Jacobian comes from R, C1, C2 and the capacitance at VCTRL instead of the decay of the first run's
   gap, which had been about two times off, and the search takes 2 to 3 start runs at the three corners
   instead of 3 to 5. On these starts the model agreement read 36.4% at ss_hot and 7.8% at ff_cold.

Sampler's bias too soft for the tank's start (transistor_drift_ss_hot)
   The sampler's four coupling resistors share the bias node NB, whose divider of four 65 kohm segments
   let the tank's start pull it down by about 16 mV and recover over 120 ns or more, and at ss_hot the
   oscillator followed it for some 300 ns. The divider is now four 5 kohm segments (90 uA), and the
   coupling nodes recover in about 50 ns. The error before the step at ss_hot fell from 7.56 to 2.69 ps,
   the periodic jitter there from 7.32 to 1.13 ps, and the model agreement read 9.42, 23.93 and 8.34% at
   tt, ss_hot and ff_cold (``signoff sim`` of the loop bench on the three corners). At ss_hot the
   transistors return about 18% more slowly than the model over the first nine edges and do not overshoot.
   The same bench on the earlier filter (10 kohm, 30 pF, 0.8 pF) read 15.2% at ss_hot, so the re-set
   filter, whose bandwidth at ss_hot sits 3.7% above the row's low limit, widens the miss. The row stays
   open at ss_hot. The CI run of 25efa48 read 12.37, 24.01 and 9.91%, and with the stiffer divider the model
   bench's worst bandwidths moved to 5.844 MHz at tt and 3.170 and 3.172 MHz at ss_hot and ff_cold.

Steps on the way to the preset and the sampler's bias (loop bench at ss_hot)
   These were taken on the earlier filter. Open-loop scratch runs with SS_EN held low misled at first,
   because the sampling phase walks there and the hold node's level changes the tank's load, so part of the
   slow drift they showed was the bench's own. The stiffer divider alone, with the tank started at its
   common mode, left the baseline moving by 2.46 ps before the step (44.9%). Counting the varactor gates in
   the offset brought 15%, but the error sat at the bottom of a slow return, which the effective gap
   removed. The effective gap on the old divider read 24.1%. With the stiffer divider, start runs that
   sampled at an arbitrary phase left the baseline moving by 1.28 ps at tt and 1.14 ps at ff_cold, which
   placing the reference as for the lock removed. The step's response was at first taken from the mean of
   all ten cycles in lock, whose first five still carry the start's own transient. At ss_hot the oscillator
   was then about 0.1 MHz fast, inside the preset's tolerance, and the baseline drifted by 0.2 ps a cycle,
   which read 20.01% against 15.21% from the last five cycles' mean. The response is now taken from that
   mean, the same five cycles whose spread the bench bounds.

Start's transient read as the model's miss (model_agreement, met against a twin run)
   The miss at ss_hot was not the model's. A run from the same start without the step went on moving by
   -3.15 ps over the edges after the step's time, while the 5 cycles before the step had moved by only
   0.52 ps, and the step's response, taken against those cycles' mean, carried that transient. The
   response is now the step run less a twin run from the same start without the step, compared until the
   model has settled within 5% of the step (49 to 57 edges), and the baseline's fitted rate is bounded as
   well as its span. The model agreement then read 7.30, 7.93 and 8.22% at tt, ss_hot and ff_cold, against
   17.79, 24.19 and 9.91% from the same runs taken the old way over the same edges (``signoff sim`` of the
   loop bench on the three corners). The twin doubles the transistor runs and lengthens each to about 70
   reference cycles, so the loop bench's CPU time about doubles as well (see CPU time in the README). The
   CI run of fe07dda read 7.28, 6.85 and 9.32% against the twin, and 15.02, 25.27 and 9.43% the old way.

Bound on the baseline's rate withdrawn (loop bench at ss_hot)
   The bench first failed on a baseline whose fitted rate over the 5 cycles before the step passed 0.2 ps
   a cycle. In the CI run of 981a954 the baseline at ss_hot moved at -0.227 ps a cycle, with a span of
   0.90 ps, and the bench gave no figure there, while a ``signoff sim`` run of the same start with the
   preset's earlier first Jacobian had read -0.123. The start's slow transient at ss_hot runs for some
   25 cycles around the step whatever the preset's last digits, and the twin takes it off the response
   (6.85% there), so the rate is printed and not bounded (``baseline_rate`` in ``signoff/pending``).

Preset search led astray by each cycle's noise at ff_cold
   With the first Jacobian on the gates' 4.65 kohm, the preset search at ff_cold in a clean-clone CI run
   of b31c6e2 bounced between -0.21 and +0.24 MHz for presets within 0.4 mV of each other and gave up after
   eight start runs, 1.29 MHz off. Each run's settled offset was extrapolated from its last three
   reference cycles, whose frequencies carry some tens of kHz of noise, and the ratio of their steps was
   often above one, so the extrapolation carried the last step on four times over. The settled offset is now
   the limit of a least-squares geometric fit over the last five cycles. Read again from that run's records,
   the runs near the answer agree within 0.03 MHz (-0.039, -0.068 and -0.039 MHz) and follow Kv.

Tuning deck without the tank's wire load
   The first preset step still misses by 0.11 to 0.18 MHz, because the whole deck's lock voltage lies 26 mV
   (tt) to 69 mV (ff_cold) from the model bench's and Kv differs by 3 to 6%. The tuning deck that the vco
   and model benches share leaves out the 15 fF a side of wire that ``lulsa_top`` puts on VP and VN, which
   alone moves the tank by -15.3 MHz at tt (scratch run). It is not mended yet (``tank_wire_load`` in
   ``signoff/pending``), since it moves every tuning figure.

Detector bench
--------------

Stepped sweep read off the settled instant and zero
   The detector bench first took the effective sampling instant and the pump's zero from its stepped
   characteristic, one phase a reference cycle. A run that held one phase showed that the sampler does not
   forget a cycle: the held difference went on drifting for tens of cycles, each cycle's change 0.74 to
   0.89 of the one before, and 0.92 to 0.96 near the instant, where a slower drift common to every phase
   is left. The 300 fF coupling capacitors and their 130 kohm bias carry part of each sample over to the
   next. At tt the sweep put the instant at -12.9 ps and the zero 1.7 ps after it, against -15.0 ps and
   1.6 ps once settled. The bench now holds one phase before the instant and one after the zero,
   extrapolates the geometric settling of each, and takes the instant and the zero from the line through
   the two settled held differences. The pump's charge follows the held difference cycle by cycle, so its
   null comes from every cycle of the same run. The stepped sweep still gives the linear range and the
   early and late charges. The model bench's bisected instant (-14.3 ps at tt) comes from runs of three
   and a half cycles and lies 0.7 ps after the settled one. The slow drift would account for that, but it
   was not checked, and the model and loop benches were not changed.

Oscillator's varactors left off VCTRL in the spur run
   A copy of vco_lc on VCTRL, its tank pins driven by the tank source, loads VCTRL as the loop does. In
   scratch runs of the bench's deck at tt (nominal and two mismatch samples) it took 1.1 to 3.6 s of CPU a
   reference cycle on top of the 1.2 s of the rest. The start of its varactor gate bias pulled VCTRL down
   by 11 mV, and VCTRL was still recovering by about 1.5 mV a cycle five cycles later, so the 125 MHz
   component read anywhere from 23 to 95 uV with the window. The spur run leaves the varactors out. They
   only add capacitance at VCTRL, which lowers its 125 MHz ripple, so the spur that the bench prints is an
   upper bound.

Static phase error under mismatch (first attempt at the stretch row)
   Without mismatch the pump's zero lies 1.6, 2.5 and 1.7 ps after the settled instant at tt, ss_hot and
   ff_cold. In the ten mismatch samples at tt it lies from -11.7 to +10.1 ps from the instant, and six
   samples are outside 4 ps (detector bench, ``signoff sim`` on commit 05087c4). The instant itself moves
   by only 0.5 ps between samples, so nearly all of it is the pump's. The pump needs a held difference
   from -340 to +390 mV to give zero net charge (248 mV standard deviation), against a settled slope of
   33 to 37 mV/ps.

   An offset current at the pump's output is cancelled only by a held difference of that current times
   half the mirror ratio (11.9) times the degenerated pair's resistance (2 x 75 kohm and 2/gm), so a
   relative mismatch of the 1.7 uA output copies counts as that share of about 1.6 V. The copies
   (w = 1.175 um, l = 1 um) and the PMOS mirror behind them are the smallest devices in that path, and
   three mirrors at 8 to 9% each give the 0.25 V that the samples show. A scratch copy of the pump with
   all six output-mirror devices four times larger in area (W and L doubled, so at the same current
   density) was run with the same seeds on the first five samples. The pump's offset charge fell to 0.15
   to 0.53 of its value in every sample (0.78 to 0.42 fC a cycle in sample 1, 1.28 to 0.51 fC in
   sample 4), which places the mismatch in the mirrors. The l = 2 um mirrors lost about 35% of the pump's
   gain in the pulse, though, so the zero moved only from 10.1 to 6.9 ps in sample 4, and from 1.6 to
   1.0 ps without mismatch.

   The nominal 1.6 ps is mostly the l = 1 um copies' drain voltage against their diodes (see "Pump
   mirrors too slow for the pulse"), which cascoded output mirrors would remove. The random part needs
   output mirrors about sixteen times larger in area that still settle within the pulse, or an offset
   trim at VCTRL, since the row counts before trim. A stronger degeneration for a lower gain raises the
   random part in proportion. The pump itself was not changed.

Mismatch sample read as a change of the circuit
   Sample 10's static phase error went from 3.2 ps (CI runs of e0f6d3c and 309c8b7) to 34.1 ps (CI run of
   25efa48), and the rise was put down to the sampler's stiffer bias divider. The kit draws each device's
   mismatch in the order in which the deck expands. When the benches were put on the bias block, the sampler
   decks lost the bias block that sat between the pulser and the pump and the helper's own one, and gained
   one after every other block. From then on the pump of every sample took other draws, so the two figures
   belong to two different sets of devices.

   Runs of the detector bench at tt with its ten samples (``signoff sim signoff/lulsa.toml detector --corner
   tt --samples 10``, schematic) tell the two causes apart. With the decks of 3d387c2, sample 10 reads
   34.1 ps and the ten samples 1.2 to 34.1 ps, seven of them beyond 4 ps, as in the CI run. With the same
   circuits, the stiffer divider included, and the sampler decks arranged as before the bias block was
   shared (a scratch copy of 3d387c2), eight samples read 4.6 to 18.5 ps, and the stepped sweeps of samples
   8 and 10 put the pump's zero 3.3 ps before the instant. That matches the earlier CI runs' 3.2 to 18.5 ps
   with eight beyond 4 ps. The steady runs of samples 8 and 10 were refused there, because their early
   phase settled more slowly than 0.98 a cycle. The divider did not move the error.

   The detector and divider benches now build every deck of their own that a sample simulates with its
   blocks in lulsa_top's order, bias first (commit 3758221). On that commit sample 10 reads 7.6 ps, and the
   ten samples 0.25 to 25.0 ps with four beyond 4 ps (samples 4, 5, 8 and 10). The detector bench's figures
   without mismatch did not change. The divider bench's five samples still divide up to 14.0 GHz, and its
   lowest input frequency at tt without mismatch moved from 0.151 to 0.144 GHz, because the low scan's
   verdict at 143.9 MHz rests on a single output edge. A transistor added to bias, which comes first, moves
   every later draw, so a seed draws the same devices only while the blocks ahead of a block keep theirs.
   The oscillator deck that both benches' samples run for the lock point and the tank's drive held bias
   last and vco_lc ahead of the sampler, and follows lulsa_top's order as well since b31c6e2, which draws
   the samples' devices once more. In the CI run of fe07dda sample 10 reads 8.8 ps, and the ten samples
   0.48 to 25.6 ps with four beyond 4 ps (samples 4, 5, 8 and 10).

Measurement code
----------------

Overlap figure blind to a band out of order
   The overlap took the top of each band less the bottom of the next, so a band that tuned below its
   neighbour read as a large overlap. With the wider bands, the swapped bank bits left every upward gap
   inside one band width (about 50% overlap at tt) and would have passed. A band that does not reach above
   the one below it now counts as a negative overlap (-81% at tt with bits 0 and 2 swapped, from the tt
   tuning table).

Divider count window past the record
   Floating-point rounding put the end of the counting window after the last sample, and the crossing
   code refused it. The window end is now clamped to the last sample.

Chain bench counted a start-up edge of CLK_FB2
   Counting from 2 ns took in an edge that the last TSPC stage made from its start-up state before its
   input's first real rising edge. With a larger cml2cmos tried at ss, 1.71 V and 110 C, CLK_FB2 rose at
   3.19 ns, 164 ps off the phase of every later edge, and the first period read 65. A TSPC stage's edges
   are real only once its input has risen once, 4 + 8 + 16 + 32 tank cycles after the SCL stages start, so
   the count now opens 64 tank cycles after 2 ns. Each period is taken as its length over the tank's
   median period, rounded, so that the delay's drift while the coupling capacitors settle cannot move a
   count when CLK_FB2 falls near a tank edge.

Logic
-----

Band search never saw its counts in Icarus
   An enum comparison inside a port connection (``.ready(ready && state == S_SEARCH)``) was always false in
   Icarus 13, so the search waited for ever on its first window. The condition is now a separate
   continuous assignment.

Flop with both an asynchronous reset and set refused by Yosys
   ``read_slang`` does not accept a flop with two asynchronous controls, which the loss-of-reference flag
   first had. The flag and its synchroniser now keep the set alone, and are cleared synchronously while
   the CLK_REF2 domain leaves reset.

lor flopped both as data and as an asynchronous set
   Verilator's lint (SYNCASYNCNET) refused lor as the flag's set and as data in the feedback counter. The
   set now comes from a copy of lor that is used for nothing else.

Band 40 MHz short of 4 GHz at its rail was never given up
   In the bench's edge case band 0 reaches only 4.04 GHz with VCTRL at the rail. The helper loop stopped
   there, a short window read 129, the sequencer handed over and locked, and the long window then raised
   lol and restarted the helper on the same band, for ever and without cal_fail. A band that now loses
   lock twice without holding a long window in between counts as a failed helper run, so the neighbours
   are tried and cal_fail follows (logic bench, case no_band_edge, at 99 us). locked is still asserted for
   about 17 us on each of the two attempts, because one count of the short window is 31 MHz.

Neighbour band tried after a dropout
   A first form of that rule gave up on any band that had not yet held a long window. A dropout 3 us into
   the first lock, with the oscillator returning 20 MHz off, then sent the sequencer to band 6, where the
   helper ran VCTRL into the rail and a short window read within one while it slewed, so it locked 26 MHz
   off (case return_20mhz, phase error 124 ps). The rule now counts relapses instead.

First search window opened close to C1's settling (DR14)
   The open list had the first search window opening about 50 ns before C1 settled at ss, 1.71 V and
   -40 C, on the design review's wait of 8 cycles (DR14). The logic bench measured the window's request 19 cycles (304 ns) after
   PRESET with PRESET_CYCLES at 16, because the search's start and the request are each registered. The
   preset settling bench (bias and loop_filter, 2 pF on VCTRL) put C1 within 5 mV of VSEARCH 177.5 ns
   after PRESET from 0 V and 72.3 ns from 1.71 V at that crossing, and VCTRL 160.5 and 53.1 ns. PRESET_CYCLES
   is now 20, so the request comes 368 ns after PRESET, twice the slowest settling.

Band 0 at its table's end read as locked 2.8 MHz slow
   With the band tables of the seven-point oscillator runs, band 0 at tt reaches 3.997 GHz at VCTRL =
   0.4 V, the table's end, where the testbench's oscillator stops tuning. The dropouts case forced band 0
   through the registers to reach FAIL. The helper ran VCTRL to the rail, the short windows read within one
   count, and the long windows, whose error limit of two counts is 3.9 MHz, did not show two errors in a
   row within 40 us, so the sequencer stayed in LOCKED (logic bench). The case now reaches FAIL with
   CLK_FB2 stopped, which does not depend on the table. An oscillator held at a rail within about 3.9 MHz
   of 4.000 GHz still reads as locked, and this is listed as open.

FLL_EN late after a stop in SETTLE
   With each corner's VSEARCH from the oscillator runs in the testbench, in place of a fixed 1.1 V, the
   dropouts case saw FLL_EN fall 101.5 ns after the first missing reference edge in SETTLE, for both
   dropout lengths, against the testbench's 100 ns (logic bench). The watched bit had last changed 8 ns
   before the stop, just after a falling CLK_FB2 edge, which is the latest phase (96 ns at 62.5 MHz). The
   helper pump runs on without reference edges and slowed the oscillator by about 6% before lor rose, which
   stretched the CLK_FB2 cycles that lor counts. SS_EN, whose pump stops with the reference, fell within
   88 ns. ref_monitor now watches a two-bit Gray count of CLK_REF2 cycles instead of one bit that changed
   every second cycle, so a stop shows one cycle sooner, and lor needs three quiet CLK_FB2 cycles instead
   of four. A sample on a change is wrong in one bit at most, so in lock no more than two samples agree
   and a false lor would need CLK_FB2 near three times CLK_REF2. FLL_EN now falls at most 84.6 ns and
   SS_EN at most 80.0 ns after the stop, and the returning reference raises SS_EN one cycle sooner
   (HOLD_CYCLES 7 in the loop model, 6.5 cycles measured) (logic bench, failures 0).

Rounds of FLL, SETTLE and TRACK without an end (DR23)
   With band 0's floor at 4.060 GHz, about two counts off, the sequencer cycled through FLL, SETTLE and
   TRACK for 150 us without cal_fail (logic bench on the band tables of ccb1a14). Every return from TRACK,
   RELOCK or LOCKED to the FLL now counts against the band, and a second one without a good long window in
   between gives the band up. A unit test puts the old uncounted form back on a copy of the sequencer and
   checks that the 4.060 GHz case catches it.

locked raised on an oscillator 40 MHz off
   A first form of the DR24 fix kept the quick rise of locked on the entry into LOCKED for the first lock
   after a start. With band 0's floor at 4.040 GHz locked then rose on band 0 while the oscillator was 40 MHz
   off, since short windows within one count pass it. locked now rises only after a good long window, after
   a cold start too (25.3 us after reset in the testbench's nominal start, LOCKED at 8.7 us).

Good band moved after two returns 20 MHz off
   Ending the excuse of the first return after a dropout on the entry into LOCKED moved a good band from 3 to
   4 after two dropouts that each returned 20 MHz off. The excuse now lasts until a good long window.

Latencies timed across a reference stop
   The testbench's latency timing took spans that held a reference stop, and read a count return of up to
   133 cycles and an issue latency of 5. Spans with a stop are now left out, and the latencies read as before
   (count return 4 to 6 cycles, HOLD after a return 5.5 to 6.5).

No handover at 4.060 GHz on the first start
   With the regenerated band tables the 4.060 GHz case made no handover on its first start, so it did not
   test the rounds. It now runs four starts with the dividers' phase moved and requires a handover below two
   counts in one of them.

Bursts of the reference latched FAIL (DR34)
   HOLD's timer was cleared only on the entry into HOLD, so a reference that returned in bursts too short for
   HOLD to end added up its CLK_REF2 cycles over the separate returns. Twelve bursts of 6 edges, after stops
   of 10, 30 or 100 edges, reached HOLD_TIMEOUT_CYCLES and latched FAIL with cal_fail from LOCKED and during
   SEARCH, and so did bursts of 8 edges from LOCKED, although CLK_FB2 ran throughout (the testbench of c5ac3aa
   on the RTL of 3d387c2, Icarus). A toggle on CLK_FB2, read through two CLK_REF2 flops, now restarts the
   timer at each change. Every burst case ends in lock with cal_fail low, and the same bursts with CLK_FB2
   stopped still end in FAIL after 32 cycles in HOLD (logic bench, ``signoff sim`` on c5ac3aa).

Excuse of a dropout kept into a new calibration (DR35)
   excused was cleared neither with relapses nor by a restart, so after a restart 4 cycles into RELOCK the
   next calibration's first return to the FLL went uncounted. With band 0's floor at 4.056, 4.060 and 4.061
   GHz band 0 was handed over three times before cal_fail, against the rule's two (same run as above). excused
   is now cleared wherever relapses is, and the new case allows two handovers a band at most.

Kept excuse no longer caught with the longer settling wait
   With FLL_SETTLE_CYCLES at 128 the restart case's floors of 4.056, 4.060 and 4.061 GHz gave band 0 one, two
   and no handovers, and with the excuse kept over a restart it still got two at most, so the planted change
   in the logic bench's unit tests passed the case. The floors are now 4.050, 4.055 and 4.059 GHz, where the
   design hands band 0 over twice at each and the kept excuse three times at each (the testbench in Icarus
   with the floors changed).

Half-cycle path missed setup with the toggle for HOLD
   With the toggle added, the flow's repair left the path from the falling-edge count of CLK_FB2 through the
   ripple adder into the sum, registered on the rising edge, at -0.898 ns of setup slack at the slow corner
   (``signoff sim`` of the flow bench on the change before it was committed). fb_counter now takes the
   falling-edge count on the rising edge before it is added, and closes the window a whole cycle after that
   count's last step, so the sum is a full-cycle path. The setup slack is then 4.055 and 6.747 ns and the hold
   slack 0.287 and 0.075 ns at the slow and fast corners (flow bench, ``signoff sim`` on c5ac3aa). A window's
   count returns 5 to 6 cycles after its close (4 to 6 before), so the latest case, which the loop model
   takes, is unchanged. In the nominal start the later return put locked two cycles past the testbench's bound
   from LOCKED, which had left out the return of the window dropped on the entry and the two registers after
   the count. The bound now counts them, and locked rises 25.38 us after reset.

Flow
----

Crossing bounds dropped by asynchronous clock groups
   With CLK_REF2 and CLK_FB2 in asynchronous clock groups, the bound from the handshake toggle to its first
   synchroniser flop disappeared from the timing report on the synthesized netlist. Without the groups it
   was timed, and failed under a deliberately tight 1 ns bound. OpenSTA drops every set_max_delay between
   clocks in such groups. Each crossing now has a set_max_delay of half a period with
   -ignore_clock_latency and a false path for hold, and every path between the two clocks in both
   directions falls under one of them (flow bench, 554fb05).

Half-cycle path in the feedback counter
   The sum of the rising- and falling-edge counts of CLK_FB2 is registered on the rising edge, so the
   falling-edge count has half a period through the ripple adder. On the synthesized netlist at the slow
   corner it read -0.97 ns, and the flow's repair brought it to +0.263 ns after routing, with little
   margin. The falling-edge count is now registered on the rising edge before the sum (c5ac3aa, with the
   toggle of CLK_FB2 for HOLD, which had left the path at -0.898 ns), so the sum is a full-cycle path.

Longer preset wait broke the routing and the half-cycle path
   With the sequencer's wait after PRESET raised from 20 to 30 CLK_REF2 cycles, to keep twice the re-set
   filter's slowest preset settling, detailed routing stopped on DRT-0218 (a guide not connected for
   count[0]) in the CI run of 25efa48: global routing's antenna repair had placed diodes after the pin
   access points that detailed routing reused. Computing the pin access again routed the block, but the
   half-cycle path of the feedback counter then read -0.186 ns at the slow corner, and -0.153 ns with the
   repair aimed 0.8 ns beyond zero (flow bench, ``signoff sim``). The wait was put back to 20 cycles, whose
   netlist routes as in the CI run of 4048740, and registering the falling-edge count on the rising edge
   before the sum, at the cost of a cycle of the handshake, is the fix that the wait needs
   (``preset_wait`` in ``signoff/pending``).

Routing above its CPU budget
   The first run took 578 s of CPU, because detailed routing worked out the pins' access points again
   (about 150 s) after global routing had. Reusing them gave the same violations at every iteration
   (722, 280, 260, 10, 2, 2, 0) in half the step's time, and a lower placement density with a site of
   padding cut the router's iterations. The flow bench now takes 210 to 240 s of CPU.

Loop model
----------

Bandwidth over the gain window on the first loop's gain
   On the synthetic corner made from the first loop's figures, with K Kv at 1.21 times the plan's, the
   linear loop's bandwidth at 1.37 times the fitted gain is 6.61 MHz, above the 6 MHz limit (model,
   ``python3 -m model tests/cases/model_synthetic_tt.json``). The window of 0.73 to 1.37 spans a bandwidth
   ratio of about 1.9, so it fits inside 3 to 6 MHz only near its centre, which the model finds at 0.90 of
   that gain (3.12 to 5.88 MHz). The discrete-time loop, which includes the sampling and the pulse's delay,
   gives 3.23 to 6.35 MHz at the same gains. Gm must be re-set to the centring gain that the model prints
   at each measured corner, and the spread of A Kv that the window covers must shrink. No measured corner
   has been run yet, so this is not an attempt at the bandwidth row.

Discrete loop's figures swamped by the lock point
   ``python3 -m model`` failed on every measured corner, because the discrete loop's impulse response was
   taken from the absolute error after a 0.1 ps step, and a lock point 2.4 ps from zero swamped it. The
   response is now taken relative to the settled error. On the corners of the CI run of 4ea1657 the
   discrete loop, which includes the sampling and the pulse's delay, gives 3.31, 3.13 and 3.20 MHz at 0.73
   times the fitted gain and 6.51, 6.32 and 5.99 MHz at 1.37 times it (tt, ss_hot, ff_cold), about 6 to
   8% above the linear loop from which the bandwidth row is taken (5.93, 5.91 and 5.56 MHz). The row is
   met by the linear loop, as the plan defines it, and would be missed at the top of the gain window by
   the discrete one.

Search latencies left out of the model
   The model opened the first search window PRESET_CYCLES after PRESET and each later bit's window
   BIT_WAIT_CYCLES after the handshake, 3 and up to 2 cycles earlier than the RTL (logic bench, latencies
   measured in Icarus). It now adds both, and the model bench reads the preset's settling at the same
   opening. The handshake's 7 cycles and the hold's 8 matched the latest measured cases (6 plus 1, and 7.5
   rounded up).

Helper started half a reference period early, from one phase, and past the supply
   The model started the PFD at a sampling instant, with the reference's rising edge still ahead, while
   FLL_EN, a CLK_REF2 register, rises just after that edge and the PFD misses it, so the model's first pulse
   was UP where the circuit's is DN. The cold start took the one phase of FB125 against the reference that
   the tank's count since reset gave, and the helper pump drove its current at the lock voltage at every
   level, so the worst start carried VCTRL to 2.0 V at ss_hot, past the 1.71 V supply. The PFD now misses
   every edge up to half a reference period after the helper starts, the cold start takes the longest over
   32 starts one tank cycle apart, and the pump's UP and DN currents follow the curve that the model bench
   sweeps from rail to rail, on which VCTRL peaks at 1.60 V. With FLL_SETTLE_CYCLES at 32, the gap at the
   handover at ss_hot went from 5.7 mV for the old model's one start to 2.4 to 12.8 mV over the starts (16.7
   mV at worst on the constant current; ``python3 -m model`` on the ss_hot corner of a model bench run on
   baf1dba, with the helper's curve from a scratch sweep of its deck).

Loop gain and model bench
-------------------------

Detector characteristic read about 18 ps late
   The first stepped-phase sweep started its tank source in mid-cycle, so the operating point left a
   differential charge on the sampler's 300 fF coupling capacitors. It decayed through the 130 kohm bias
   resistors over about six reference cycles and moved the held difference as a phase error would: the
   zero of the held HP-HN sat about 18 ps from the bisected sampling instant at tt. The source now starts
   at a rising zero crossing, like the SIN source of the bisection runs, and the two agree within about
   0.5 ps. The dense points around the lock point are swept in one run, in order, so the memory of the
   previous cycles is alike for all of them.

Preset 268 mV short at the first search window (DR14)
   The model bench's first runs, with the first-cut filter and bias, read VCTRL 268 mV (tt), 334 mV
   (ss_hot) and 194 mV (ff_cold) below VSEARCH where the first search window opens, with a settling time
   constant of about 2 us over the window. C1 charged through the 10 kohm and the transmission gate from a
   VSEARCH source that sagged under the load. With C1 preset through its own gate and the stronger
   VSEARCH source, the bench reads under 1 uV at all three corners.

Loop gain four times the plan's window (first attempt at the bandwidth row)
   With the first-cut pump (2 x 32 kohm degeneration, 10 uA split tails, 7:1 mirrors) and the first-cut
   oscillator, the model bench measured K Kv at 2.02 (tt), 1.43 (ss_hot) and 2.38 (ff_cold) times the
   plan's, at the tank's own amplitudes of 1.34, 1.22 and 1.41 V and Kv of -405, -420 and -378 MHz/V. The
   bandwidth row read 11.7, 9.9 and 11.3 MHz (model, worst of the gain window) and the model's centring
   gains were 0.53, 0.62 and 0.54.

Gm cut, spread moved to ff_cold (second attempt at the bandwidth row)
   On the widened oscillator (Kv -591, -608 and -552 MHz/V) the degeneration was raised to 2 x 250 kohm, the
   tails to 20 uA so that the mirrors settle earlier in the pulse at ss_hot, and the mirrors to 8:1. K Kv
   came to 0.99, 0.90 and 1.03 times the plan's, but the bandwidth row read 2.89, 6.01 and 2.67 MHz. The
   centring gains were 1.08, 0.99 and 1.24: the heavy degeneration had made ss_hot too strong against the
   other two. Its charge slope also stopped following the resistor (0.42 of the first cut's at 500 kohm
   against 0.49 at 320 kohm, stepped-phase runs at tt), so part of the pump's output does not scale with
   the degeneration.

Degeneration eased, gain trimmed at the output copies (third and fourth attempts at the bandwidth row)
   The degeneration went back to 2 x 100 kohm with 20 uA tails, which moved ss_hot against tt by about
   8%, and the gain was trimmed by the width of the output copies alone, so the diodes' settling stays as
   it was. With 1.35 um copies the row read 3.08, 6.12 and 2.9996 MHz (centring gains 1.011, 0.975 and
   1.079). The rows pass at a corner only within 1 to 5% of its centring gain (0.975 to 1.025 at tt, 0.96 to
   0.98 at ss_hot, 1.005 to 1.115 at ff_cold), because the window of 0.73 to 1.37 around the fitted gain
   spans a bandwidth ratio close to the 2:1 of the limits. ss_hot and ff_cold are 2.6% apart at best, so
   no Gm passed all three. The output copies were set to 1.37 um, which kept tt and ff_cold inside and left
   ss_hot out. On the re-centred bank (ss_hot in band 6, ff_cold in band 1) the row read 5.92, 6.12 and
   3.03 MHz, with pass bands of 0.957 to 1.012 at tt, 0.960 to 0.980 at ss_hot and 0.987 to 1.100 at
   ff_cold (centring gains 0.995, 0.974 and 1.066).

Degeneration eased further (fifth and sixth attempts at the bandwidth row)
   2 x 75 kohm moved ss_hot down against ff_cold by about 4% (stepped-phase runs at the three corners),
   which opened a common band. With 1.15 um copies the row read 3.02, 2.97 and 2.97 MHz, and the pass bands
   were 0.995 to 1.052 (tt), 1.010 to 1.032 (ss_hot) and 1.012 to 1.127 (ff_cold). The copies are now
   1.175 um, the middle of the common band, and the row reads 3.09, 3.05 and 3.04 MHz with peaking of at
   most 1.68 dB (model bench, ``signoff sim``, each corner). The pass bands are now 0.970 to 1.025 (tt),
   0.985 to 1.007 (ss_hot) and 0.987 to 1.100 (ff_cold) of the present gain, so the margin is about 1% of
   loop gain at ss_hot and ff_cold. The pulse is the reference's low half, so the reference's duty cycle
   scales the loop gain as well: all three corners stay inside for a high time of 49.7 to 50.8% of the
   period, and K Kv stays within 0.73 to 1.37 times the plan's for 43 to 59% (scaled from the measured
   3.99 ns pulse, ignoring the mirrors' settling at the pulse's start).

Earlier attempts tuned on the band below the lock band (seventh attempt at the bandwidth row)
   The six attempts above were all made on the wrong band at tt and ff_cold. The model's search took the
   highest band not above 4.000 GHz at VSEARCH, while the logic and the benches' own searches keep a band
   up to one count above it, so the linear figures at tt and ff_cold came from band 3 and band 0 instead of
   4 and 1, with a Kv about 9% and 12% too low. With the search fixed, the corners of the last CI run give
   3.33/4.55/6.36 MHz (tt), 3.04/4.21/5.94 (ss_hot) and 3.39/4.53/6.19 (ff_cold) at 0.73, 1.0 and 1.37 times
   the fitted gain, and the window passes for loop gain scales of 0.895 to 0.9475 (tt), 0.9875 to 1.0075
   (ss_hot) and 0.870 to 0.970 (ff_cold). No common scale exists, because K Kv R at ss_hot is about 8% low
   against the other two. The detector's charge slope per volt of tank amplitude, times the filter's R, is
   nearly flat over the corners (within 1.3%), so the shortfall comes from ss_hot's lower tank amplitude
   (1.18 V against 1.32 V at tt), partly offset by its higher Kv.

   Heavier degeneration lifts ss_hot against tt and lowers ff_cold against both. Stepped-phase runs of the
   detector path alone (the corners' own tank amplitude, skew and VCTRL, nine phase points around the lock
   point) put the best balance near 2 x 175 kohm, with ss_hot's K up 6.4% against tt and ff_cold's down
   4.3%. The degeneration was set to 2 x 175 kohm with 20 uA tails, and the output copies to 1.61 um to
   bring the gain back. The dummy input pair in the sampler was not a copy of the pump's (2 x 32 kohm and 10
   uA tails); it was given the same degeneration and tails. With 1.61 um copies the model bench (``signoff
   sim``, all three corners) read 3.11/4.23/5.88 MHz (tt), 3.01/4.17/5.87 (ss_hot) and 3.03/4.01/5.43
   (ff_cold), with peaking of at most 1.68 dB. The pass bands were 0.9615 to 1.0185 (tt), 0.997 to 1.020
   (ss_hot) and 0.990 to 1.1045 (ff_cold) of that gain, so all three corners passed, but ss_hot had only
   0.3% of margin at the low end of its band. K Kv was 1.07, 0.88 and 1.20 times the plan's.

Gain centred on the common band (eighth attempt at the bandwidth row)
   The output copies were widened from 1.61 to 1.62 um to move the gain to the middle of the common band.
   The model bench (``signoff sim``, all three corners) read 3.13/4.26/5.92 MHz (tt), 3.03/4.20/5.91
   (ss_hot) and 3.05/4.03/5.46 (ff_cold), with peaking of at most 1.67 dB. The pass bands were 0.955 to
   1.0115 (tt), 0.990 to 1.0135 (ss_hot) and 0.9825 to 1.0965 (ff_cold) of that gain (model, steps of
   0.0005), so the gain left 1.0% at both ends of the common band. No pump can do much better, because
   ss_hot's own band is only about 2.4% wide: its bandwidth grows by 1.95 times over the gain window,
   against the 2:1 of the limits.

Pump current settling late in the pulse with 2 x 175 kohm (ninth attempt at the bandwidth row)
   The heavier degeneration slowed the pump's response to the common-mode step that the sampler's switches
   leave on the hold nodes at the start of each pulse. The midpoint between the two 175 kohm resistors sees
   87.5 kohm against the resistors' own end capacitance and recovered with a time constant of about 1 ns,
   and the 1.62 um source mirror (xmp4, xmp5) drifted for about as long. The output current settled within
   10% of its final value 1.9 to 2.0 ns into the 4 ns pulse at ss_hot and 1.5 to 1.7 ns at tt, against 0.53
   to 0.59 and 0.33 ns with 2 x 75 kohm (the model bench's stepped-phase runs, 7 to 10 ps from the lock
   point). The charge slope then followed the pulse width at only 0.83 to 0.85 of proportion.

   Stepped-phase runs of the detector path showed that more tail current and a faster source mirror lift
   ss_hot against tt as heavier degeneration does, and that narrower output copies lower it. The tails were
   doubled to 40 uA, which let the degeneration fall to 2 x 71 kohm, and the source mirror was widened to 2
   um so that pu settles early. The sampler's dummy input pair follows (2 x 71 kohm, 40 uA tails). With 0.79
   um output copies the model bench read 3.13/4.26/5.93 MHz (tt), 3.05/4.22/5.95 (ss_hot) and 3.08/4.08/5.53
   (ff_cold), with pass bands of 0.9545 to 1.0115 (tt), 0.9845 to 1.0075 (ss_hot) and 0.971 to 1.0835
   (ff_cold), so the gain sat 0.74% inside the common band's upper end.

Output copies trimmed to 0.785 um (tenth attempt at the bandwidth row)
   With 0.785 um output copies, the grid step nearest to the middle of the common band, the model bench
   read 3.11/4.23/5.88 MHz (tt), 3.02/4.19/5.90 (ss_hot) and 3.06/4.06/5.50 (ff_cold). The pass bands were
   0.961 to 1.018, 0.992 to 1.0155 and 0.9765 to 1.0895, which left the gain 0.8% inside the common band's
   lower end, against 1.17% at both ends for an exact trim.

Degeneration trimmed to 2 x 70.7 kohm (eleventh attempt at the bandwidth row)
   The remaining 0.4% of gain was taken from the degeneration, which moves in finer steps than the copies'
   width: both resistors (and the dummy pair's) went from 70.2 to 69.6 um. The model bench read
   3.13/4.25/5.91 MHz (tt), 3.03/4.20/5.92 (ss_hot) and 3.08/4.08/5.53 (ff_cold), with pass bands of 0.957
   to 1.014, 0.989 to 1.012 and 0.9715 to 1.084, so the gain had 1.1% of margin at both ends of the common
   band.

Wire loads added to the pump's inner nets (twelfth attempt at the bandwidth row)
   The pump's nets pb, sm and pu and the dummy pair's smd had no wire load. With 2, 1, 1 and 1 fF added, K
   fell by 0.7% at tt and 0.9% at ss_hot, and the model bench read 3.11/4.22/5.87 MHz (tt), 3.01/4.16/5.86
   (ss_hot) and 3.06/4.06/5.50 (ff_cold). The pass bands were 0.9635 to 1.021, 0.9975 to 1.021 and 0.977 to
   1.090, which left the gain only 0.25% inside the common band's lower end.

Degeneration trimmed to 2 x 69.4 kohm (thirteenth attempt at the bandwidth row)
   Both resistors (and the dummy pair's) went from 69.6 to 68.3 um. The model bench (``signoff sim``, all
   three corners) reads the following. Bandwidths are given at 0.73, 1.0 and 1.37 times the fitted gain
   (model, on the measured corner), K Kv as a multiple of the plan's, and the pass band as the scales of the
   present gain over which every row holds (steps of 0.0005).

   ======= ================== ============ ================ ==== ========== ========
   Corner  Bandwidth (MHz)    Peaking (dB) Pass band        K Kv Cold start Relock
   ======= ================== ============ ================ ==== ========== ========
   tt      3.13 / 4.26 / 5.93 1.29         0.9545 to 1.0115 1.08 7.040 us   0.744 us
   ss_hot  3.03 / 4.20 / 5.91 1.07         0.991 to 1.014   0.88 6.928 us   0.728 us
   ff_cold 3.09 / 4.10 / 5.56 1.65         0.966 to 1.078   1.23 7.016 us   0.760 us
   ======= ================== ============ ================ ==== ========== ========

   The common band is 0.991 to 1.0115, so the present gain has 0.9% of margin at its lower end and 1.1% at
   its upper end. The output current settles within 10% of its final value 0.22 to 0.24 ns into the pulse at
   ss_hot, 0.53 to 0.66 ns at tt and 0.48 to 0.53 ns at ff_cold (the model bench's stepped-phase runs, 7 to
   10 ps from the lock point), and in lock the pulse's transient stays within 35 nA. The charge slope
   follows the pulse width at 0.97 (tt), 1.02 (ss_hot) and 0.96 (ff_cold) of proportion. The bandwidth and
   peaking rows then hold for a reference high time of 49.6 to 50.5% of its period, and K Kv stays within
   0.73 to 1.37 times the plan's for about 44 to 59%, scaled from the measured 3.99 ns pulse.

Model with the capacitance at VCTRL and the sampler's memory
   The model bench was given a ramp into VCTRL with the oscillator running at its lock band and voltage,
   which reads 1.42, 1.31 and 1.37 pF at tt, ss_hot and ff_cold (1.33, 1.22 and 1.28 pF of it the
   oscillator's), a fit of the sampler's memory to the characteristic sweep (each cycle keeps 0.91 of the
   last cycle's offset, with a share of 0.10 to 0.13), and bandwidth and peaking rows from the discrete loop
   over the gain window and the lock window's ends (``signoff sim`` runs of the model bench at the three
   corners). Against the transistor run at tt the model's step response then differs by 12.3% of the step,
   against 28.2% (loop bench at tt). On that model the present filter misses two rows that it meets on the
   model in CI: the bandwidth at tt reads 6.008 MHz and the peaking at ff_cold 2.391 dB. The model alone
   holds every row at the three corners with R, C1 and C2 at 0.985, 1.6 and 1.4 times their present values
   (9.85 kohm, 48 pF, 1.13 pF), with 0.14 and 0.17 MHz to spare at the bandwidth's two ends and 0.38 dB of
   peaking. The change adds about 47 s of CPU a corner to the model bench and 18 s to the loop bench. It was
   held back while the sign-off was above its CPU budget, and is in since the filter below was re-set on it.
   On the way, the capacitance read from charge against voltage scattered by 3% until the charge was taken
   once a cycle at the tank's rising crossing (VCTRL carries about 2.9 mA rms of tank ripple), and the
   memory could be fitted only once the dense points of the sweep rose to 0 ps and fell from 10 ps, with the
   first cycle after each jump left out (at ff_cold its pin crossing reads 1.2 to 1.6 ps early). Moving the
   sampler's coupling corner ten times below the loop band keeps a share near 0.1, set by the ratio of hold
   and coupling capacitors, so it turns the memory into a gain loss of 10 to 13% and takes the low end of
   the bandwidth to 2.94 MHz with the re-set filter. It is not the better fix.

Benches on the bias block
   With every bench's blocks fed from ``bias`` in place of ideal 200 and 25 uA sources, the tail gets 202,
   201 and 209 uA at tt, ss_hot and ff_cold, and 162 and 250 uA at -40 and 110 C at tt. Every row stayed met
   (``signoff sim`` runs of the vco, divider, detector and model benches at the three corners), but the drift
   room fell from 172, 184 and 227 mV to 40, 108 and 78 mV, since the tail current now follows the
   temperature, and at ff_cold the vco bench's search keeps band 2 where the model and detector benches keep
   band 1 (4.0316 GHz at VSEARCH against a limit of 4.0313 GHz). The bias block adds about 34 devices to each
   tank and divider deck, and the vco, divider and model benches took 20 to 40% more CPU time. That time was
   then traced deck by deck with ngspice's own counts. A band's tuning deck took 1.72 s on the ideal sources
   and 2.35 s on the block, with the same 3688 time points, no rejected step and the same Newton iterations,
   and a divider deck 2.44 and 3.59 s, for 544 and 528 circuit equations against 702 and 698. The block
   forces no extra step, settle or start-up in these decks, since each holds EN high and solves its
   operating point first, so the time is the block's 26 transistors evaluated at every iteration. Leaving
   out the diode copies saves about 1%, and ngspice's bypass option brings the time back but moves the
   tank's frequency by 44 MHz. The blocks therefore stay on ``bias``, and the sign-off carries the cost.
   The band that the vco bench keeps at ff_cold on the bias block differs from the model bench's because
   the tank is still slowing by about 0.4 MHz a ns at the end of the 12 ns settle, and the vco bench reads
   band 2 at VSEARCH over 12 to 18.4 ns (4.0306 GHz) where the model bench reads 12 to 16 ns (4.0316 GHz),
   against a limit of 4.0313 GHz. The decision lies within the benches' own numerical error there.

Loop filter re-set on the model with the varactors (attempt at the bandwidth and peaking rows)
   On the model with the capacitance at VCTRL and the sampler's memory, fed from the bias block, the filter
   of 10 kohm, 30 pF and 0.8 pF missed the bandwidth at tt (6.023 MHz) and the peaking at ff_cold (2.367 dB)
   (model bench, ``signoff sim`` at the three corners on the commit that put the benches on the bias
   block). C2 at 1.2 pF narrows the bandwidth's spread, and above about 1.2 pF the peaking climbs fast
   (1.80 dB at 1.3 pF, 1.92 dB at 1.4 pF). A larger C1 lowers the peaking but lengthens the cold start at
   ss_hot (7.38, 7.82, 8.53 and 9.86 us at 44, 45, 48 and 50 pF), since the sub-sampling loop then pulls in
   from the helper's handover more slowly. The filter was re-set to 9.77 kohm, 48 pF and 1.2 pF, with R
   placing the bandwidth as far from 3 MHz as from 6 MHz. An even max-min over every row, the jitter stretch
   included (9.73 kohm, 40.3 pF, 1.13 pF), leaves only 0.07 dB of peaking and was not taken. On the model
   bench at the three corners the worst bandwidths are 3.112 MHz (ss_hot, low gain) and 5.783 MHz (tt, high
   gain), the worst peaking 1.648 dB (ss_hot), the jitter at most 0.973 ps (ff_cold, 0.027 ps inside the
   stretch row), the cold start at most 8.648 us (ss_hot) and the relock at most 0.960 us (ff_cold). The
   larger C1 slows its preset from VSEARCH's 500 uA source: the slowest settling within 5 mV grew from 177.6
   to 311 ns at ss, 1.71 V and -40 C, and to 263 ns once C1's preset switches were widened from 10 and 20 um
   to 16 and 32 um. The sequencer's first window, 368 ns after PRESET, is then 1.4 times that time rather
   than twice (below). Faster or shorter VCTRL ramps would have saved up to 18 s a
   corner, but each moved the measured capacitance by 1 to 4%, more than a change of the time step does, so
   only the ramp's tail after its lowest point was cut.

Unit tests blind to femto quantities
   pytest.approx keeps an absolute tolerance of 1e-12 unless it is given one, so a comparison of a charge of
   4 fC or a capacitance of 0.8 pF passed at any value within 1e-12 of it, a factor of 2 included. Every
   comparison in the unit tests now sets its absolute tolerance, to zero unless an exact zero is compared, and
   all of them still pass.

Sign-off run time
-----------------

Sign-off above its CPU budget
   Two CI runs of one commit added up to about 174 and 200 CPU-minutes of simulation, against the 180 to
   which the sign-off is held so that CI fits a machine of 2 cores. The loop bench repeated the model bench's
   whole block measurement, although its lock run and the model's step response use only the lock band and
   the band that the model's own search takes (one band lower at tt and ff_cold, since the model allows no
   count). The loop bench now runs the other bands at VSEARCH alone, which leaves 24 tuning points of 58 at
   tt. The effective sampling instant is found by false position instead of bisection (5 or 6 runs instead
   of 10, within the same 0.5 ps bracket). The divider bench bisects its range edges to 10% instead of 2%
   and its least drive to 20 mV instead of 10 mV, and the vco bench runs the seven points of each band in one
   ngspice process. The loop bench's block stage fell from 403 to 290 s of CPU at tt. Every figure of the
   model and vco benches at the three corners and of the loop bench at tt is the CI run's (the sampling skew
   moved by under 0.0001 ps), and the divider's edges and least drive moved within their new resolution
   (``signoff sim`` runs). The whole sign-off still comes to about 184 CPU-minutes on the design machine.
   That sum takes the loop bench at ss_hot and ff_cold and the mismatch samples from the CI run less the
   trimmed runs, and counts each fault's vco or model bench as long as the clean one. The three lock runs
   take about 60 minutes of it and the faults' vco and model benches about 40.


Loop bench past its time-out on a slower machine
   A clean-clone CI run of a85647e on a machine of the same kind but slower ended SIGNOFF FAIL: the loop
   bench gave no value at any corner within its 60-minute time-out, and the vco bench took 1,297 s of CPU at
   tt against 428 s on a quiet machine. Run again there with the time-out raised, the loop bench at tt gave
   the same figures but took 4,663 s of CPU, 3,716 s of them in the lock run of 155 reference cycles. The
   loop bench now takes the two-run form of the specification (a behavioural settling run and a short
   transistor run started in lock), and the whole lock run is ``make loop-whole``.

Frequency read before the oscillator has settled
   The vco bench's tuning runs now settle for 12 ns and measure over 6.4 ns at a 5 ps step, against 20 and
   8 ns at 4 ps before. The frequency is not settled at 12 ns, nor at 28 ns: against the old 20 to 28 ns
   window the new one reads up to 2.0 MHz apart at tt and about 7 MHz at ss_hot and ff_cold, and the -40 C
   runs at ss_hot still rise by about 0.5 MHz/ns at 26 ns (the varactor gate bias recovering through its
   feed resistors). The 5 ps step lowers every frequency by 400 to 570 ppm against 4 ps, as the trapezoidal
   rule's (omega h)^2 / 12 predicts. Floor, ceiling and overlap keep margins of 70 MHz and more, and the
   drift room moved from 171, 171 and 234 mV to 172, 184 and 227 mV (``signoff sim`` runs of the vco bench,
   schematic). At ss_hot the drift room reads 13 mV more than before because its -40 C lock runs are read
   earlier in their drift, so it is optimistic by at least that much. The pushing runs keep 20 ns of
   settling, since at 12 ns the +50 mV run was still drifting and the pushing read 154.8 against
   133.8 MHz/V.

Divider runs shortened too far
   Settling the divider bench's frequency scans for 2 ns instead of 10 ns kept every edge, but at ss_hot a
   drive of 137.2 mV at 4 GHz divided after 10 ns and not after 2 ns, and the supply currents read about 1%
   off. The least-drive search and the 4 GHz run keep 10 ns. Counting 32 instead of 64 input cycles passed
   points of the low scan near 144 and 170 MHz where a single edge went missing late in the window, so the
   low scan keeps 64 cycles. Every divider figure is the same as before at the three corners and in the five
   samples (``signoff sim`` runs, extracted div2_scl_a).

Divide chain run cut before its fourth edge
   A first trim stopped the model bench's divider-delay run at 29 ns, on the belief that FB125's fourth rising
   edge comes near 27 ns. At ss_hot the divider starts in another state and the edges come at 6.04, 14.05,
   22.04 and 30.05 ns, so the run would have failed or timed another edge. It runs to 34 ns again.

Model bench above its CPU aim
   Of the model bench's runs only the skew search (the calibration run kept as a bracket end, runs ended
   once the hold window closes), the lock band's repeated point and the divider run of the loop bench's
   lock-only corner could be cut without moving a figure, together about 6%. The jitter runs take 16 kicks
   instead of 20 and 70 steps a cycle instead of 100 for the pushing, which moved the jitter by 0.1 to 0.5%.
   The bench took about 300 to 318 s of CPU a corner on a shared machine, above the 270 s aimed at. The
   detector characteristic (about 108 s) sets the bandwidth rows' margin through its time step and was left
   as it is. The seven bands that the search does not keep take about 80 s, and a shorter settle there would
   move the cold start and relock.


Sign-off above its 100 CPU-minute budget
   With the loop bench in its two-run form and the shorter vco, divider, detector and model runs, the CI run
   of e0f6d3c, alone on the machine, came to about 106 CPU-minutes of simulation against the 100 held:
   loop 43, model 24 with its fault, vco 17 with its fault, detector 10, divider 6 and its drawn block's
   configuration 4. signoff ran up to eight bench runs at once on 8 threads there, and single runs on the
   quiet machine took 10 to 30% less (about 90 in all). The largest remaining shares are the loop bench's
   preset runs (131 to 298 s a corner), its block runs (about 200 s a corner, most of them the detector
   characteristic that the model's step response needs), the two faults' whole vco and model benches (576
   s), and the detector's ten mismatch samples (431 s). A second CI run, of 9784ca3, gave the same figures in
   about 108 CPU-minutes, with the loop bench at ff_cold at 1136 s, near the 20 CPU-minutes held for one
   bench run. The solver and the saved vectors below brought the CI run of 309c8b7 to 93.5 CPU-minutes, with
   the loop bench at ff_cold at 975 s. The next CI run, of 13ece77, came to 101.7: the flow bench added 4.7,
   the bands bench took about 3 off the swapped-bits fault, and the benches that both runs hold read 6.7
   more, the vco, divider, detector and model benches 19 to 29% more and the loop bench 13% less. The CI
   run of 4048740, whose benches differ from those of 13ece77 only in their unit tests, came to 82.8, with
   the loop bench's transistor run at tt at 189 s against 317 s. Runs with nothing else on the machine
   thus spread by about a fifth, and the budget holds with little margin.

Sign-off above its budget with the twin runs
   The CI run of fe07dda came to 136.8 CPU-minutes of simulation against the 100 held, with the loop bench
   at 1223, 1145 and 1384 s at tt, ss_hot and ff_cold, two of them past the 20 CPU-minutes held for one
   bench run. The twin transistor runs and their longer comparison take 640 to 855 s a corner against the
   single run's 174 s before. The machine was slower too: the vco, divider, detector and model benches,
   which did not change, read 1.3 to 1.5 times their CPU time in the CI run of 25efa48, so the benches of
   545e327 would have come to about 110 CPU-minutes here. The budget stays open (``cpu_budget`` in
   ``signoff/pending``).

Sparse solver and stored nodes
   Every bench deck ran on ngspice's default sparse solver and kept every node at every step, although the
   benches write a few vectors. KLU gives the whole-loop deck's waveforms to within 5 uV of the sparse solver
   in 12% less CPU time, and 6 to 15% less on the sampler, oscillator and tank-start decks. Saving only the
   written vectors leaves a whole-loop start run's data unchanged to the last digit and takes about a tenth
   less CPU time again. Every bench deck now asks for both. The vco, divider and detector benches at tt gave
   every figure within 1e-4 of the CI run of 9784ca3 except the tank's start time, 322 against 314 ns,
   which moves in whole 2 ns envelope windows (``signoff sim`` runs on b77950c, schematic). ngspice runs
   .noise only with its sparse solver, and said so the first time, so the jitter estimate's noise runs keep
   it. On a deck with a node fed by a current source alone KLU returned 0 V on the supply without a
   warning, where the sparse solver kept the other nodes right. A stub block in the divider's unit test had
   such a node, and now sinks its bias current through a resistor.

Characteristic at a 4 ps step (withdrawn)
   The detector characteristic at a 4 ps step limit takes under half the CPU time of the 2 ps runs. At tt
   its slope over +-2 ps reads -0.11025 fC/ps against -0.10997 at 2 ps and -0.10988 at 1 ps, but the
   model's own slope, a fit over +-1 ps that holds two or three points, reads -0.11026, -0.11100 and
   -0.10984, and at ff_cold -0.13287 at 4 ps against -0.13437 at 2 ps (scratch runs of the characteristic
   on the CI run's corners). In the model bench at ss_hot the 4 ps characteristic gave a bandwidth of
   2.996 MHz against 3.006, below the row's 3 MHz (``signoff sim`` on 0a517da), so the characteristic
   keeps its 2 ps step. The bandwidth row at ss_hot lies inside the spread of about 1% that the time step
   alone gives the model's slope.

Corner crossings
----------------

Cycle slips at ff_rc_high (loop bench at the crossings)
   At ff_rc_high the lock run slipped cycles from the handover to the end, about one VCO period every 11.5
   reference cycles (largest error 119.0 ps over the last 20 cycles, model agreement 1286% and periodic
   jitter 6.99 ps, from the same slips). The preset correction left the oscillator predicted at -0.12 MHz,
   but it settled 11.7 MHz slow within 120 ns of the handover (``lock_nodes.csv``). The correction allows
   for VCTRL's return to C1 (a 13.1 mV gap, about 7.9 MHz at Kv -606 MHz/V) and not for the varactor
   gates. Their AC-coupled bias averaged 98 mV over the first reference cycle after the tank's start and
   decayed through the 4.65 kohm resistors to VSS. With the resistors and capacitors both at their high
   corner the time constant was about 19 ns against the 13 ns for which they were sized, and the gates
   still lay about 17 mV above their final level at the handover. That is worth about 10 MHz more. An
   offset that large carries the phase across the detector's linear range within a few reference cycles,
   so the pump's charge averages out and the loop cannot pull in. At ss_cold, where the gates had settled
   to 3.6 mV by the handover, the oscillator settled within 0.2 MHz of the prediction. No circuit was
   changed. A fix would either take the gate bias into the preset correction (as for the C1 gap) or
   shorten the gate time constant at the high passives.

Lock row missed at ff_hot by 0.5 ps
   At ff_hot the largest error over the last 20 cycles read 10.50 ps against the 10 ps row. Before the
   step the loop held 7.38 ps within a 0.42 ps span. The pump's own zero lies at +5.66 ps there (+1.72 ps
   at tt), and the rest is the net current that the pump cancels at VCTRL. The step's tail was still 2.6
   ps above the settled error at the end of the run, as at tt in the sign-off run. No circuit was changed.
   The pump's offset at the fast and hot corner must come down, or the run after the step must be longer,
   before the row holds there.

Model agreement at the crossings
   The model's and the transistors' responses to the 10 ps step differed by 27.32% at ss_cold, 34.07% at
   ff_hot and 35.89% at ss_rc_low. As in the sign-off run, the transistors overshoot by 3.0, 4.7 and 4.8
   ps against the model's 1.0, 1.5 and 1.3 ps, and their tail is still 1.1, 2.6 and 2.4 ps out 60 cycles
   after the step (model 0.5 ps or less). At ss_cold the transistors also start more slowly (-6.5 ps at
   the sixth edge against the model's -3.8 ps). The model's C2 still leaves out the varactors' capacitance
   at VCTRL, which is the likeliest cause at every corner.

Jitter estimate
---------------

Kick read against the next crossing
   The first extraction read the line before a kick and the line after it each at its own rising crossing
   nearest the kick. A kick about half a cycle from a crossing made the two lines pick neighbouring
   crossings, so its shift came out a whole cycle off. The test on an ideal tank caught it. Both lines are
   now read at the crossing that the line before the kick puts nearest to it.

Reference buffer's noise read off its high-gain region
   With the reference source held at the trip point of a DC sweep (0.852 V at tt), the operating point of
   ``.noise`` fell outside the buffer's high-gain region and the gain from REF to CLK was at most 0.12, so
   the input-referred noise meant nothing. CLKB now feeds the input back through 1 MH, which holds every
   stage at its trip point (a gain of about 790 at low frequency at tt).

Kicks blind to the slow pushing
   The kicks' sensitivity put the pushing by extra bias current at -2.28 MHz/uA at tt, while two
   oscillator transients at -1 and +1 uA of extra bias gave -5.28 MHz/uA (band 4 at 0.97 V, runs of
   ``benches/phase_noise.py`` through a scratch ``signoff sim`` configuration, schematic). The kicks see
   seven cycles, and the varactor gate bias answers a change of amplitude over several nanoseconds. A step
   of the bias current now measures the pushing's immediate and slow parts (+0.37 and -5.87 MHz/uA with a
   6.8 ns time constant in that run), and the flicker of the tail's path is scaled to it. With the loop of
   the synthetic tt corner the estimate rose from 0.60 to 1.38 ps.

Jitter row missed at ff_cold (first attempt)
   The estimate gave 1.455, 1.144 and 1.691 ps at tt, ss_hot and ff_cold against the 1.5 ps row (model
   bench, ``signoff sim`` on commit 202a164, loop model on schematic spectra). The dominant source is the
   flicker of the oscillator's tail mirror diode, xndiode in vco_lc (4 um by 0.3 um at 25 uA), which the
   tail copies 120 times. Through the oscillator's pushing by its bias current, about -5.5 MHz/uA of extra
   bias once the varactor gate bias has followed the amplitude, it alone gives 1.40, 1.06 and 1.65 ps. The
   next sources are the pump (0.18 to 0.29 ps) and the filter resistor (0.15 to 0.27 ps). No circuit was
   changed. The diode's flicker power falls as its gate area grows. Scaling that device's flicker alone by
   1/4 and 1/16 in the same inputs (not a simulation of a changed circuit) gives 0.80 and 0.52 ps at tt and
   0.90 and 0.55 ps at ff_cold. The fixes to try are a wider diode at a lower mirror ratio, or a low-pass
   filter between the diode and the tail gate with its corner well below 1 MHz.

Tail mirror diode in fingers (second attempt)
   xndiode in vco_lc became one device of 32 um by 0.3 um in eight 4 um fingers at 200 uA, which the tail
   copies 15 times, and the bias block's oscillator output (xovco) became eight copies of xp2 to feed it.
   At the same current density the diode's flicker power into the tail falls eightfold. The estimate gave
   0.740 and 0.643 ps at tt and ss_hot (model bench, ``signoff sim -j 1`` on commit 63a8591, loop model on
   schematic spectra). The run at ff_cold was stopped, because the fingered diode's gate-source voltage
   came out 1.7 mV below the single 4 um device's at ss_hot in a DC operating point. That took 0.8% off
   the tail current there, and the tank amplitude at the lock point fell by 11 mV (1.171 to 1.160 V in a
   transient of the vco bench's deck at band 6, schematic). At tt the two diodes agreed.

Tail mirror diode in eight copies (third attempt)
   xndiode is now eight copies (m=8) of the 4 um by 0.3 um device at 25 uA each. Its gate-source voltage
   equals the single diode's at tt and at ss_hot in a DC operating point, so the 15:1 tail carries the same
   current as before. The estimate gives 0.740, 0.632 and 0.836 ps at tt, ss_hot and ff_cold (model bench,
   ``signoff sim -j 1`` at each corner in turn on commit efb4d9d), which meets the 1.5 ps row and the 1.0 ps
   stretch row. The diode alone gives 0.60, 0.43 and 0.73 ps against 1.40, 1.06 and 1.65 ps. It fell by a
   factor of about 2.3 rather than the square root of 8, because the measured pushing ratio rose from 2.42
   to 2.76 at tt. The slow pushing's time constant fell from 6.9 to 2.7 ns there, as expected if part of the
   old one was the tail gate's pole, which the diode's eightfold conductance moves up. The pump (0.24 to
   0.32 ps) and the loop filter (0.17 to 0.27 ps) now come next. The vco bench at tt gave a floor of 3.646
   GHz, a ceiling of 4.419 GHz, an overlap of 87.7%, Kv of -596 MHz/V and a drift room of 150.4 mV. At
   ss_hot and ff_cold it gave 177 and 100 MHz and 114 and 153 MHz of room below and above VSEARCH, and drift
   rooms of 151.8 and 210.6 mV. While oscillating, the tail carries 0.5% less than with the single diode,
   and the tank amplitude at the lock point is 6 mV lower (1.309 to 1.303 V in a transient of the vco
   bench's deck at band 4, schematic). The extra 175 uA of bias current is drawn from the supply.

Slower start of the tail from EN
   The eight further copies of xp2 in the bias block add about 9 pF of gate to pbias, which the bias core
   charges with its own 25 uA. In a transient of the bias block, vco_lc and coil_pi alone from EN rising at
   tt (a scratch deck, not one of the benches, schematic), the tank reached half of its 1.31 V amplitude
   976 ns after EN against 798 ns with the 25 uA feed, and 95% at 1990 ns against 1612 ns. Neither feed
   brings the oscillator up within the sequencer's 0.5 us start-up wait in that run, since pbias already
   carried about 40 pF of mirror gates, most of them the VSEARCH source. No fix was made, and the row
   stays open in the pending list.


Start-up kick and a faster bias core
   The bias core's own regeneration, from the few uA that the old start-up left it with, into about 50 pF
   of mirror gates on pbias, was what took the tank 2 us to reach its amplitude. A first fix added a kick
   that pulls pbias down until a copy of the core's current passes a fixed sink: in the same scratch
   transient at tt the core reached about 14 uA of its 25 uA within 100 ns, but the rest took the core's
   loop, whose time constant at 25 uA is several hundred ns, and the tank reached 95% 1028 ns after EN.
   The core now runs at 100 uA (every core device repeated four times, so each copy still carries 25 uA at
   the same current density), which speeds that loop fourfold: 95% at 316, 442 and 116 ns at tt, ss_hot and
   ff_cold in the scratch transient (pbias within 1% at 423, 589 and 205 ns), and 320 ns in the vco bench's
   start run at tt, against the sequencer's 512 ns wait. The output currents are those of the old core once
   settled (25.3 uA into a 0.6 V load at tt in both, 3 us after EN). The first sink, one nfet of l = 20 um,
   stopped ngspice's operating point at ss_hot: the kit's model at that length carries 0.6 mA at 110 C with
   its gate at VDD. Two devices of l = 8 um in series sink 3.4, 2.0 and 5.9 uA at tt, ss_hot and ff_cold.
