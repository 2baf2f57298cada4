# LULSA

LULSA is a 4.000 GHz sub-sampling PLL with a frequency-locked helper loop, built as the sampling clock of a
time-interleaved ADC on a SKY130 receiver chip. It multiplies a 125 MHz reference by 32 from one 1.8 V
supply (1.71 to 1.89 V) over -40 to 110 C. In lock the LC oscillator is phase-locked by a sub-sampling
detector that has no divider in its path. A divide-by-32 chain, a tri-state PFD and a charge pump form the
helper loop that brings the oscillator close enough for the sub-sampling path to take over. The control
logic in `rtl/` starts the oscillator, searches the band, runs the helper, hands over and watches the lock
and the reference (`rtl/README.md`).

Every analog block is a hand-written SPICE subcircuit on the kit's sky130_fd_pr devices, one block a file
in `circuits/`. The first two divide-by-2 stages are source-coupled-logic master-slave dividers whose
latches each have a tail current source, a lightened load and a complementary cross-coupled output pair.
cml2cmos takes both phases of the second stage through AC-coupled self-biased inverters on lvt nmos, which
keep their gain at ss, 1.71 V and -40 C, and a cross-coupled pair, and its two-stage buffer clocks the
first of the three TSPC divide-by-2 stages with edges of about 50 ps there. The TSPC stage that makes
CLK_FB2 from FB125 and the one that makes CLK_REF2 are the same cell, whose keepers hold its state
through a stopped clock.

```
REF --[ref_buffer]--+--> sspd --> pulser-gated gm_pump --+
 (50 ohm source)    |      ^ VP/VN                       |
                    +--> pfd --> cp_helper --------------+--> loop_filter --> VCTRL
                    |     ^ FB125                                              |
                    +--> div2_tspc --> CLK_REF2                                v
   div2_tspc x3 <-- cml2cmos <-- div2_scl_b <-- div2_scl_a <--+-- vco_lc + coil_pi (BAND[2:0])
        |                                                     +--> cml_buffer --> OUTP/OUTN (100 fF each)
        +--> div2_tspc --> CLK_FB2          bias feeds every tail and VSEARCH; lulsa_ctrl drives
                                            EN, PRESET, FLL_EN, SS_EN and BAND from CLK_REF2 and CLK_FB2
```

## Design

The oscillator's eight bands each span 340 to 430 MHz over VCTRL 0.4 to 1.3 V, in steps of about 50 MHz,
so that a band chosen at one temperature extreme still reaches 4.000 GHz at the other. VSEARCH, the level
at which the band is searched, falls with temperature at about the rate of a fixed band's lock voltage
(-1.77 mV/K against -1.82 mV/K at tt) and sits near the middle of the control range. PRESET holds both
VCTRL and C1's node at VSEARCH, and the search requests its first window 368 ns after PRESET, against at
most 279 ns for VCTRL to settle within 1 mV at any corner or crossing, so the filter has settled before the
first count, with less margin than the twice that the wait was set for on the 30 pF filter. The wider varactor raises Kv at the lock point to about -590 MHz/V.

After the search the helper runs until a window's count is within one of the target, and stays on for
FLL_SETTLE_CYCLES (128 cycles of CLK_REF2, 2.05 us) before SS_EN takes over. Its first pulses, from whatever
phase FB125 has against the reference when FLL_EN rises, leave charge on C1 that returns through R with
R C1, 0.62 us at ss_hot, while the PFD holds VCTRL at the frequency. The wait is 3.3 R C1 there, so at the
handover C1 lies at most 0.94 mV from VCTRL, and once VCTRL has settled onto C1 the tank is at most 0.10,
0.51 and 0.01 MHz slow at tt, ss_hot and ff_cold (model bench, worst of the helper's 32 starts against the
reference, `signoff sim` on af33159). The whole transistor deck at ss_hot slipped without end from 4.9 MHz
slow and once from 1.8 MHz slow, and locked without a slip from 0.55 MHz slow and 0.91 MHz fast (`make
handover`, below), and the project's row `handover_offset` holds the model's figure to 0.9 MHz.

The sub-sampling gain is K = Gm A Tp / Tref, and the loop holds the product K Kv. The pump's Gm is set by
two 69.4 kohm degeneration resistors of the loop filter's resistor type, 40 uA split tails and 17.8:1
output mirrors (about 0.8 uS), which puts K Kv at 1.08, 0.88 and 1.23 times the plan's at tt, ss_hot and
ff_cold, on the band that the search keeps (up to one count above 4.000 GHz at VSEARCH, as the logic
does). The loop filter is 9.77 kohm, 48 pF and 1.2 pF, and the varactors add 1.3 pF or so on VCTRL with the
tank running, which the model counts with C2. It was re-set on the discrete loop with that capacitance and
the sampler's memory, so that bandwidth and peaking stay inside their rows over 0.73 to 1.37 times the
fitted gain and at both ends of the calibration's lock window at all three corners, with 2.6% to
spare under 6 MHz at tt and 5.7% above 3 MHz at ss_hot and ff_cold (CI run of 545e327). The pulse is the reference's low half, so Tp follows the
reference's duty cycle. On the earlier filter the rows held for a reference high time of 49.6 to 50.5% of
its period. That range has not been measured again on the present filter, and the duty-cycle corrector on
the reference that removes the dependence is not built yet (`reference_duty` in `signoff/pending`).

The dummy sampler on CLKB carries a copy of the pump's input pair on its hold nodes, biased as in the pump,
so that the tank sees the same load in both halves of the reference cycle. With VCTRL held, the 125 MHz
pattern of the tank's crossings fell from about -41.5 dBc to -53.7, -50.2 and -56.0 dBc at tt, ss_hot and
ff_cold (`make tank-pattern`, schematic, on the pump before its last re-set).

The loop model in `model/` (`doc/loop_model.rst`) is a discrete-time loop, one step a reference cycle,
whose detector is the pump's measured charge per cycle over a whole VCO period at the corner. It takes
every window, wait and count from `rtl/lulsa_pkg.sv`, and gives cold start, relock, bandwidth and peaking.
The model bench measures its inputs at each corner on transistors, every block fed from `bias` as in
`lulsa_top`: the tuning of every band, the tank's amplitude and common mode, the detector characteristic
and the sampler's memory in it, R, C1 and C2, the capacitance on VCTRL with the tank running, the helper
pump's UP and DN currents from rail to rail, the divide chain's delay, VSEARCH, the preset's settling and the
hold leakage. The bandwidth and peaking rows come from the discrete loop, and the linear loop's figures are
printed beside them. The cold start is the longest over 32 starts of the helper against the reference and
over the phase at each handover.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit fe07dda (the CI run of
fe07dda, 2026-12-22), unless the text names another run. Figures marked schematic come from transistors on
the kit's models with estimated wire loads, and from div2_scl_a's extracted layout (capacitance only, fingers
merged) wherever that block is in the deck. Figures marked extracted come from the drawn div2_scl_a alone,
loaded by div2_scl_b, and figures marked model from the loop model fitted in the same run to block
simulations at that corner. The loop bench's settling run holds the detector path on transistors with a
behavioural oscillator and dividers fitted at the corner (marked settling run). Its two transistor runs
hold the whole deck on transistors, started in lock, one with a reference phase step and its twin without
it (marked transistor run with the step, twin transistor run, or transistor runs for both). The jitter is
an estimate.

| Row | Limit | tt | ss_hot | ff_cold | Source | Bench |
|---|---|---|---|---|---|---|
| lowest frequency of the lowest band | at most 3.92 GHz | 3.634 | 3.480 | 3.804 | schematic | vco |
| highest frequency of the highest band | at least 4.08 GHz | 4.398 | 4.248 | 4.543 | schematic | vco |
| least overlap of adjacent bands | at least 25 % | 87.7 | 87.5 | 87.4 | schematic | vco |
| drift room of the band chosen at either temperature extreme (the project's own row) | at least 0 mV | 40 | 108 | 79 | schematic | vco |
| tank at 95% of its amplitude after EN (the project's own row) | at most 500 ns | 318 | 442 | 112 | schematic | vco |
| lowest input frequency divided exactly by div2_scl_a | at most 3.0 GHz | 0.144 | 0.144 | 0.159 | extracted | divider |
| highest input frequency divided exactly | at least 4.5 GHz | 14.0 | 10.8 | 17.1 | extracted | divider |
| the same, five mismatch samples at tt | at least 4.5 GHz | 14.0 in each | | | extracted | divider |
| the divider rows in the drawn block's own configuration | as above | 0.144, 14.0 | 0.144, 10.8 | 0.159, 17.1 | extracted | divider (div2_scl_a) |
| cold start from reset to a phase error held within 10 ps | at most 12 us | 8.79 | 8.49 | 8.47 | model (CI run of 122f418, 2026-12-23) | model |
| relock after 2 us without reference, longest over the returning phase | at most 2 us | 0.808 | 0.664 | 0.920 | model | model |
| closed-loop bandwidth of the discrete loop, the one nearest a limit over 0.73, 1.0 and 1.37 times the fitted gain and the lock window's two ends | 3 to 6 MHz | 5.84 | 3.17 | 3.17 | model | model |
| closed-loop peaking of the discrete loop, largest of the same five | at most 2 dB | 1.51 | 1.69 | 1.63 | model | model |
| integrated jitter, 10 kHz to 62.5 MHz (estimate) | at most 1.5 ps | 0.853 | 0.702 | 0.968 | model | model |
| the same (stretch) | at most 1.0 ps | 0.853 | 0.702 | 0.968 | model | model |
| area, coil included (stretch) | none | 0.174 mm2 | 0.174 mm2 | 0.174 mm2 | model | model |
| 125 MHz reference spur from VCTRL in lock and Kv | at most -42 dBc | -77.9 | -78.6 | -77.6 | schematic | detector |
| static phase error before trim, ten mismatch samples at tt (stretch) | at most 4 ps | **0.48 to 25.6, four beyond 4** | | | schematic | detector |
| largest phase error over the last 20 reference cycles, at tt | at most 10 ps | 0.78 | | | settling run | loop |
| the same, at every corner | at most 10 ps | 0.78 | 1.16 | 1.54 | settling run | loop |
| phase error at the first active reference edge | at least 50 ps | 56.9 | 54.0 | 54.8 | settling run | loop |
| model against transistors after a 10 ps phase step, against the twin run without the step | at most 20 % | 7.28 | 6.85 | 9.32 | transistor runs and model | loop |
| total power in lock, at tt | at most 40 mW | 18.0 | 16.0 | 19.8 | twin transistor run | loop |
| 125 MHz spur from the tank's crossings in lock (the project's own row) | at most -42 dBc | -55.0 | -55.1 | -57.0 | twin transistor run | loop |
| reference cycles without exactly 32 tank crossings and one FB125 edge, both runs (the project's own row) | 0 | 0 | 0 | 0 | transistor runs | loop |
| VCTRL turns the way that corrects a 10 ps step (the project's own row) | +1 | +1 | +1 | +1 | transistor run with the step | loop |
| largest phase error over every active cycle of the twin run (the project's own row) | at most 10 ps | 2.35 | 2.33 | 4.41 | twin transistor run | loop |
| differential output swing into 100 fF a side (stretch) | at least 400 mV | 1447 | 1389 | 1378 | twin transistor run | loop |
| output duty-cycle error (stretch) | at most 2 % | 0.002 | 0.015 | 0.002 | twin transistor run | loop |
| deterministic jitter of the output edges, noiseless run (stretch) | at most 2 ps | 0.43 | 0.58 | 0.60 | twin transistor run | loop |
| failed checks of the logic bench | 0 | 0 | | | RTL | logic |
| outputs unknown after reset in Icarus | 0 | 0 | | | RTL | logic |
| cases run by the logic bench | at least 8 | 29 | | | RTL | logic |
| violations after detailed routing | 0 | 0 | | | routed | flow |
| worst setup slack, slow and fast corners, 5% derate | at least 0 ns | 4.055 | | | routed | flow |
| worst hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.075 | | | routed | flow |

Figures in bold miss their limit. The configuration of the drawn block, `signoff/div2_scl_a.toml`, ended
SIGNOFF PASS (DRC, LVS, capacitance extraction, its three divider rows and the missing-via fault), and
`signoff/lulsa.toml` ended SIGNOFF PASS with 31 of 31 items met and its three planted faults caught. Its
stretch rows are printed and gate nothing, and the static phase error under mismatch misses its stretch
row. Parts of the specification that are not built yet, and the CPU budget, are listed in
`signoff/pending`. The bandwidth and peaking rows are taken on the band that the search
keeps, up to one count above 4.000 GHz at VSEARCH as the logic does, from the discrete loop with the
capacitance on VCTRL and the sampler's memory. The bandwidth keeps 0.17 MHz from 3 MHz at ss_hot and ff_cold
and 0.16 MHz from 6 MHz at tt, and the linear loop reads 3 to 4% above the discrete one at the top of the
window (6.05 MHz at tt). The decks that draw mismatch hold their blocks in `lulsa_top`'s order, so that a seed draws the same devices from one
commit to the next. Sample 10's earlier rise from 3.2 to 34.1 ps came from a change of that order, not of the
circuit (`doc/failures.rst`, detector bench).

### Figures that moved

Against the CI run of 545e327, the loop bench takes the step's response against a twin transistor run
without the step and compares it until the model has settled within 5% of the step, so the model's
agreement at ss_hot went from 24.0 to 6.85% (`doc/failures.rst`, loop bench). Power, output swing and duty,
the periodic jitter and the tank's spur are now read over the twin's last 10 compared cycles, where the
loop has settled further, and the periodic jitter fell from between 0.73 and 1.13 ps to between 0.43 and 0.60 ps. The
settling run's dividers and tank take the divide chain's delay and the tank's source resistance measured at
the corner, which moved its figures by under 0.06 ps. Every deck that draws mismatch holds its blocks in
`lulsa_top`'s order, which drew other devices for the mismatch samples (static error 0.48 to 25.6 ps, four
beyond 4 ps) and moved div2_scl_a's lowest divided frequency at tt from 0.151 to 0.144 GHz without
mismatch. The logic bench runs 29 cases (was 24), and the flow's setup slack rose from 0.387 to 4.055 ns
with the feedback counter's falling-edge count registered before its sum, while the hold slack at the fast
corner fell from 0.097 to 0.075 ns. Every other row kept its figure.

### Detector and pump

The detector bench (`make detector`) runs ref_buffer, sspd, pulser, gm_pump and loop_filter with the tank
as a source at the amplitude, common mode and lock voltage of a vco_lc run on its coil in the same bench,
and the reference through 50 ohm. The reference spur comes from the 125 MHz component of VCTRL in lock,
55.0, 49.3 and 62.0 uV at tt, ss_hot and ff_cold, and the bench's own Kv (-580, -595 and -534 MHz/V). It
lies more than 35 dB inside the row. The loop bench's spur from the tank's crossings stays beside it,
since the tank's loading makes a spur that VCTRL does not show (DR13), and is about 20 dB larger.

The static phase error is the phase at which the pump's net charge per cycle is zero, from the effective
sampling instant, both held for tens of cycles because the sampler's coupling capacitors carry part of each
sample into the next. It is 2.31, 3.26 and 2.76 ps without mismatch. In the ten mismatch samples at tt it
is 0.48 to 25.6 ps, four of them beyond the stretch row's 4 ps. A mismatch sample runs only the oscillator,
the characteristic and the steady runs that the static error needs. The miss comes from the pump's small
output mirrors, whose mismatch leaves an offset charge that only a held phase error cancels. Output mirrors
about sixteen times larger in area that still settle within the pulse, chopping or an offset trim would
remove it. The linear range about the lock point is 56.5, 53.9 and 48.2 ps, and a tank 10 ps early or late
draws a correcting charge of +0.96 and +1.16 fC at tt (+0.72 and +0.88 fC at ss_hot, +1.16 and +1.32 fC at
ff_cold), each printed positive when it corrects (DR1).

### Jitter estimate

The model bench estimates the jitter at every corner (`doc/jitter_estimate.rst`). The oscillator's
impulse sensitivity function comes from 16 kicks of 20 fC at spread phases in one transient at the lock
band and voltage, and every source's spectrum from `.noise` at its bias, flicker included. The
sampler, pump, filter resistor and reference buffer each go through their own transfer function from the
model. The tail mirror's upconverted flicker dominates (780, 556 and 928 fs alone), then the pump (252,
302 and 215 fs) and the filter resistor (233, 300 and 172 fs). `doc/phase_noise.png` shows the phase
noise by source at tt. ngspice's devices are silent in transient, so no noiseless transient's jitter is
given as random jitter. The loop bench's periodic jitter is deterministic.

### Oscillator and divider

Kv at the lock point is -578, -594 and -566 MHz/V at tt, ss_hot and ff_cold. The search chooses band 4, 6
and 2, and the lock voltage is 0.943, 0.802 and 1.090 V against a VSEARCH of 0.945, 0.837 and 1.035 V. The
tank's differential amplitude at the lock point is 1.31, 1.18 and 1.40 V. The varactors' wells sit on VDD,
so the supply pushes the frequency by +114, +109 and +93 MHz/V at the lock band. The room below and above
VSEARCH, which the search needs, is 149 and 124 MHz at tt, 174 and 101 MHz at ss_hot and 112 and 145 MHz at
ff_cold (vco bench). At ff_cold band 2 reads 4.0300 GHz at VSEARCH in the vco bench, just under the search's
limit of 4.0313 GHz, and 4.0316 GHz in the model and loop benches, which read the tank over a shorter window
while it still slows by about 0.4 MHz a ns, so those keep band 1 (lock at 1.010 V). The decision lies
within the benches' numerical error there. From EN the tank reaches 95% of its amplitude in 318, 442 and 112 ns, inside the
sequencer's start-up wait of 512 ns, because the bias core's start-up circuit kicks it on at once. The vco
bench reads each tuning point over 6.4 ns after 12 ns of settling at a 5 ps step, two ngspice processes for
the 56 points of the table. The frequency is then within about 2 MHz of a 28 ns reading at tt and 7 MHz at
ss_hot and ff_cold, where the varactor gates' bias still recovers (`doc/failures.rst`). The bands bench (`make
bands`) runs every band at 0.4 and 1.3 V alone, the smallest run that shows the bank's order, and the
swapped-bits fault is judged on its overlap at tt, 87.7% as in the vco bench (`signoff sim` on the commit
that added it).

The divider bench drives div2_scl_a like the tank, at the amplitude and common mode of a vco_lc run on its
coil in the same bench, through half the coil's loss resistance (201 to 241 ohm a side). It scans away from
4 GHz until the divider fails on each side, and bisects each edge to 10%, every point in one ngspice
process. The scans settle for 2 ns and count 32 input cycles above 4 GHz and 64 below it. The least drive
that divides at 4 GHz, found to 20 mV after 10 ns of settling, is 134, 137 and 149 mV of differential peak
on the drawn block, against a tank amplitude of 1.32, 1.10 and 1.47 V (`signoff sim` of the drawn block's
configuration on 26d9bbe). A mismatch sample runs only the tank, the 4 GHz point and the high scan, whose
edge the mismatch row judges.

The chain bench (`make chain`) drives the whole divide chain of `lulsa_top` in the same way, from
div2_scl_a through cml2cmos and the four TSPC stages to CLK_FB2, with the PFD's feedback input and the wire
loads on FB125 and every block on `bias`. It drives the chain at 3.4, 4.0 and 4.6 GHz, which spans every
band at every corner and crossing, in one ngspice process at 50 steps a tank cycle. Once the start-up state
of the TSPC stages has passed (2 ns and 64 tank cycles), it counts the tank periods in each CLK_FB2 period,
at least two at each frequency, and the project's row `chain_count` holds the periods that do not hold
exactly 64 at 0. It also
prints cml2cmos's output swing and 20-80% edges at 4.0 GHz, -0.027 to 1.848 V with 43 ps edges at tt and
-0.048 to 1.770 V with 52 ps edges at ss, 1.71 V and -40 C (`signoff sim` on 26d9bbe). The bench took 56
and 70 CPU-s at tt in two runs on a machine that other simulations shared.

### Loop

The whole transistor loop from a 55 ps start to lock took 26 CPU-minutes at tt on the quiet design
machine, 37 to 45 a corner in earlier CI runs and 78 on a slower machine of the same kind, past the 30 a
corner that the specification allows, so the loop bench takes the specification's two-run form. Both runs start from the block measurements that the bench makes at its own corner (the band
that the search keeps, its tuning curve, the tank's amplitude and common mode, the sampling instant and the
detector characteristic), and the phase error is always taken from the detector's effective sampling
instant, which lies 14.3, 21.8 and 9.2 ps before the sampler gate's VDD/2 crossing.

The settling run holds the detector path of `lulsa_top` on transistors (ref_buffer, sspd, pulser, gm_pump
and loop_filter, fed from `bias`, with the reference through 50 ohm and the pad). The oscillator is the
Verilog-A `vco_behavioural`, whose frequency is a fourth-order polynomial in VCTRL fitted through the kept
band's nine measured points (largest miss 0.29, 1.35 and 0.16 MHz), at the measured amplitude and common mode, driving
the tank nodes through the tank's source resistance, which the model bench reads on the oscillator deck at the
lock band and voltage (108.7 ohm a side at tt) from the change of the tank's amplitude when 0.1 mS across VP
and VN is switched to -0.1 mS. It stands for the tank's settled response over some 20 ns, not for its
impedance within a tank cycle, and the detector characteristic, the sampling instant and the model still
drive the sampler through an assumed 100 ohm a side. The divider and output buffer inputs load the tank as a
measured capacitance (71.3, 73.7 and 69.3 fF a side). XSPICE dividers make FB125, CLK_REF2 and CLK_FB2, and
FB125 follows the tank's crossing by the divide chain's delay that the model bench measures at the corner
(713 ps at tt in the model bench on 26d9bbe). The divide-by-2 stages of CLK_REF2 and CLK_FB2 keep an assumed 1 ps, since nothing in the run
takes those clocks, and the bridges' thresholds of +-10 mV move an edge by under 1 ps (`signoff sim` of the
loop and model benches at tt on aec1c69).
VCTRL and C1 start at the fitted curve's 4.000 GHz point, the first active sample comes about 55 ps late,
and the run goes on for 90 reference cycles of pull-in and 20 held cycles at a 10 ps step limit. The lock
rows and the start error come from this run. A capacitor on VCTRL stands for the varactors, at the
oscillator's capacitance that the model bench's ramp reads at the lock point (1.29 pF at tt), as the model
has it.

The transistor run is the whole `lulsa_top` deck at reltol 1e-4, started in lock, with the tank started
at the common mode that the bench measured. Whole-deck starts with the sub-sampling path off find the preset
(C1) and a lift of VCTRL above it by Broyden's method, until the oscillator's settled frequency is within
0.1 MHz of 4.000 GHz and VCTRL stands 0.5 mV or less from where its return to C1 cancels the varactor gates'
return to VSS. The tank's start draws charge from VCTRL through the varactors, and leaves the varactor gates,
held at VSS through 4.65 kohm, some mV off with a time constant of 13 to 19 ns. The gates move the oscillator
by about 0.8 of what VCTRL does, so VCTRL is left above C1 by that share of their bias. The first Jacobian
comes from R, C1, C2 and the measured capacitance at VCTRL, and each run's settled frequency is the limit of
a least-squares geometric fit over its last five reference cycles. The search took 3 start runs at each
corner. From the second run on the reference is placed as for the lock, from the run before,
since the sampler's phase against the tank moves the oscillator by about 0.1 MHz. The reference is then
placed so that the first active error equals the pump's zero, and the run holds 5 cycles before the handover
and 10 cycles in lock before a 10 ps reference phase step. A twin run from the same start, the same deck with
no step, runs beside it, and the step's response is the step run's error less the twin's at each edge, so
the start's own slow transient, which both runs carry, cancels. The two runs must agree to within 0.01 ps
before the step. The response is compared with the model's edge by edge until the model's response stays
within 5% of the step, at least one edge past the top of its overshoot, which is 55, 49 and 57 edges at tt,
ss_hot and ff_cold. The step is taken only on a settled baseline: over the last 5 cycles before it the
error may move by at most a tenth of the step, or the bench fails, and the bench prints the baseline's fitted
rate (0.08, 0.23 and 0.07 ps a cycle) without a bound on it (`baseline_rate` in `signoff/pending`). Power, output swing and duty, the periodic jitter, the tank's spur and the oscillator's own frequency
offset are read over the twin's last 10 compared cycles, and the lock row of the transistor runs over every
active cycle of the twin. The tank makes exactly 32 rising crossings and FB125 rises exactly once in every
active cycle of both runs (`count_errors`), and after the step VCTRL turns, against its trend over the four
cycles before, the way that corrects the error for Kv < 0 (`correction_sign`).

The sampler's bias divider was stiffened to four 5 kohm segments (90 uA), because the four coupling
resistors share its source resistance and the tank's start pulled NB down by about 16 mV. With 65 kohm
segments the coupling nodes took about 120 ns to recover, and at ss_hot the oscillator kept speeding up
for some 300 ns after the handover. They now recover in about 50 ns, but the error still moves slowly
after the start: without the step it goes on by up to 1.02, 3.21 and 0.73 ps over the compared edges at
tt, ss_hot and ff_cold. Taken against the mean of the 5 cycles before the step, as before, that drift reads
as a miss of the model at ss_hot (25.27% over its 49 edges, and 15.02 and 9.43% at tt and ff_cold). Against
the twin the model and the transistors differ by 7.28, 6.85 and 9.32% of the step, and the oscillator runs
18.0, 43.0 and 30.7 kHz slow over the twin's last 10 cycles. At ss_hot the baseline's span is 0.90 ps
against the bench's 1 ps, so that margin is thin.

The whole transistor lock run stays as `make loop-whole CORNER=...` (the preset, a start about 55 ps late,
90 cycles of pull-in, the 10 ps step and 60 cycles of response), outside CI. Its run at tt on commit 545e327
(`signoff sim`, beside that commit's CI run) started 54.1 ps late and gave a largest error of 4.76 ps over
the last 20 cycles, settled 4.14 ps late, 18.0 mW, a tank spur of -54.6 dBc, 1447 mV of swing, 0.003% of
duty error and 0.41 ps of periodic jitter, in 939 s of CPU (697 s in the lock run). After the step the
model and the transistors differ by 6.0% of the step. Over the pull-in they differ by up to 20.2 ps (37% of
the start error): the transistors fall by 8 ps in the first cycle against the model's 1 ps, and reach zero
after 13 cycles without the model's overshoot to -8.8 ps. This run's preset has no lift, so VCTRL starts
9.0 mV under C1 and returns to it within about 100 ns (`doc/lock_transient.png`), which speeds the oscillator
by some 5 MHz at first, while the model starts from VCTRL at its lock voltage. The comparison of the
pull-in therefore needs the transistor run's lifted preset first (`whole_run_start` in `signoff/pending`).
It was not run at ss_hot or ff_cold.

Every whole-deck run is solved at reltol 1e-4. At ngspice's default of 1e-3 the Newton iterations at VCTRL
stopped within about 1 mV, and the charge left at each time point acted as a leak of tens of nA, which the
loop read as several ps of static error that moved with the solver's path (`doc/failures.rst`, loop bench).
The lock transient at tt in `doc/lock_transient.png` is plotted by `benches/plot_lock.py` from that whole lock
run, with the model's pull-in and step response beside the transistors',
and the tuning curves at the three corners in `doc/tuning_curves.png` by `benches/plot_tuning.py` from
`signoff sim` runs of the vco bench on the same oscillator, made while the bench still fed the tail from an
ideal 200 uA (the bias block moved the bank's floor and ceiling by at most 10 MHz).

The loop bench was also run at four corners that cross process, supply, temperature and the passives
(`make crossings`, `doc/crossings.rst`, on the pump before its last re-set, at the default tolerance and in
its whole form). It locked at ss_cold, ff_hot and ss_rc_low, missed the lock row at ff_hot by 0.5 ps, and
slipped cycles at ff_rc_high, where the varactor gates' bias was still settling at the handover. Each case is
listed in `signoff/pending`. These runs start near lock from a preset band and VCTRL, with the helper off, so
they do not exercise the divide chain, the band search or the helper, and they do not show that the loop can
be brought to lock from power-up at those corners.

The handover bench (`make handover CORNER=...`, outside CI) releases the whole transistor `lulsa_top` into
the sub-sampling loop with a set frequency error. VCTRL and C1 start together at the level for the case's
offset, found from the loop bench's preset correction and a run of the hold alone, both pumps stay off for
64 reference cycles while the start's transient dies away, and SS_EN rises for 128 cycles, from two
reference phases 125 ps apart. No source stands between the blocks, and the start is set by initial
conditions alone. The bench counts the cycles without exactly 32 tank crossings and one FB125 edge and reads the phase
error at each edge from the effective sampling instant. The model, released from the same VCTRL, C1 and
first error after 32 cycles with both pumps off and the sampler running, does the same beside it. The
cases are the handover that the model's cold start leaves furthest from 4.000 GHz and the tank 6.9 MHz fast,
or offsets given in `OFFSETS`, and the configuration's rows ask for no slip and an error within 10 ps over
the last 20 cycles on the handover case, and for the model to slip and hold where the transistors do. The
runs (schematic and model, `signoff sim` through the Makefile's configuration):

| Corner | Tank at the release | First error (ps) | Slips | Model's slips | Largest error over the last 20 cycles (ps) | Model's (ps) | Run |
|---|---|---|---|---|---|---|---|
| ss_hot | 4.89 MHz slow | -24.1 | 5 | 5 | 123.4 | 121.6 | OFFSETS="-5.0 6.9", baf1dba with the bench of 99f7edf |
| ss_hot | 4.87 MHz slow | +100.6 | 6 | 6 | 121.0 | 124.8 | the same |
| ss_hot | 6.99 MHz fast | -45.8 | 6 | 6 | 124.2 | 122.0 | the same |
| ss_hot | 6.99 MHz fast | +78.8 | 6 | 6 | 124.2 | 123.3 | the same |
| ss_hot | 1.80 MHz slow | +89.1 | 1 | 1 | 12.6 | 12.0 | OFFSETS="-2.0 2.0", 99f7edf |
| ss_hot | 1.79 MHz slow | -35.3 | 0 | 0 | 9.7 | 8.8 | the same |
| ss_hot | 2.08 MHz fast | +72.2 | 0 | 0 | 7.0 | 8.2 | the same |
| ss_hot | 2.08 MHz fast | -52.1 | 0 | 0 | 3.8 | 3.9 | the same |
| ss_hot | 0.55 MHz slow | -61.4 | 0 | 0 | 7.0 | 5.6 | OFFSETS="-0.9 0.9", 8ee877c |
| ss_hot | 0.55 MHz slow | +63.3 | 0 | 0 | 4.1 | 2.7 | the same |
| ss_hot | 0.91 MHz fast | -38.8 | 0 | 0 | 0.4 | 0.9 | the same |
| ss_hot | 0.91 MHz fast | +85.9 | 0 | 0 | 3.5 | 3.4 | the same |
| ss_hot | 0.14 MHz slow, the mended handover | -101.5 | 0 | 0 | 6.8 | 5.4 | af33159 |
| ss_hot | 0.15 MHz slow, the mended handover | +22.8 | 0 | 0 | 3.8 | 2.4 | the same |
| ss_hot | 6.99 MHz fast | -45.8 | 6 | 6 | 124.2 | 122.2 | the same |
| ss_hot | 6.99 MHz fast | +78.8 | 6 | 6 | 124.2 | 123.3 | the same |
| tt | 0.02 MHz slow, the mended handover | -37.8 | 0 | 0 | 5.0 | 2.4 | 5afe579 |
| tt | 0.03 MHz slow, the mended handover | +87.6 | 0 | 0 | 2.6 | 0.5 | the same |
| tt | 6.87 MHz fast | +77.0 | 5 | 6 | 111.4 | 122.4 | the same |
| tt | 6.87 MHz fast | -47.8 | 5 | 6 | 112.3 | 120.9 | the same |
| ff_cold | 0.07 MHz slow, the mended handover | -45.6 | 0 | 0 | 6.3 | 2.7 | 8ee877c |
| ff_cold | 0.08 MHz slow, the mended handover | +80.9 | 0 | 0 | 3.9 | 1.4 | the same |
| ff_cold | 6.53 MHz fast | +102.9 | 5 | 5 | 122.6 | 121.7 | the same |
| ff_cold | 6.53 MHz fast | -22.0 | 5 | 5 | 122.5 | 121.3 | the same |

The model slipped and held where the transistors did in every run, so it is not kinder than the transistors
once both start from the same state (at tt it slipped once more than they did from 6.87 MHz fast). Near
4.000 GHz the tank was still moving toward it at the end of the hold, by 0.35 to 0.45 MHz over the last 32
cycles from 0.5 to 0.9 MHz slow at ss_hot (2 to 175 kHz in the other runs), so the mended handover's case,
aimed at the model's 0.51 MHz slow, was released 0.14 MHz slow, and the case aimed at 0.9 MHz slow 0.55
MHz slow. A bench run of four cases took 91 to 144 CPU-minutes at ss_hot (1150 to 1950 s a whole-deck run),
104 at tt and 126 at ff_cold, with four whole-deck runs side by side.

### Logic

The logic bench (`make logic`) runs Verilator's lint with -Wall and a Yosys synthesis of `lulsa_ctrl`
(read_slang), which must give no complaint and infer no latch, then the closed-loop testbench in Icarus and
the reset test. The figures of this section come from `signoff sim signoff/lulsa.toml logic` on af33159 (RTL
in Icarus). Lint and synthesis report no complaint, and synthesis gives 1496 generic cells. The testbench
closes the sequencer's loops around a real-number model of the oscillator (each corner's band table and
VSEARCH in `tests/cases/`, generated by `tb/make_band_tables.py` from the vco bench's tuning tables of
`signoff sim` runs on ccb1a14), the dividers, both pumps and the filter. It checks every change of state
against the changes that the sequencer makes, and that locked is high only in LOCKED and never on the entry
into it. It passes all 29 cases: a nominal cold start, the three corners' tables, five oscillators that no
band can tune to 4 GHz (band 0's floor at 4.040, 4.050, 4.060 and 4.085 GHz, each ending in cal_fail with at
most two handovers a band) and a stopped CLK_FB2, reset in each of the 11 states, dropouts of 2.000 and
2.048 us in every state and at 16 points of the long window, returns 20, 60 and 125 MHz off, two dropouts in
a row that each return 20 or 125 MHz off on a good band (the band is kept), a 125 MHz error in LOCKED and in
TRACK, 1 to 5 missing reference edges in lock, 5 to 8 missing edges at eight phases of CLK_FB2, CLK_FB2
stopped during a dropout, 64 returns from lock at shifted phases, the phase of CLK_REF2 swept against
CLK_FB2 at equal frequency, and the count's resolution at 4.001, 4.000 and 4.045 GHz. Four cases stop the
reference and let it return 12 times in bursts of 4, 6, 8 and 12 edges, after stops of 10, 30 and 100
edges, from LOCKED and during SEARCH, with CLK_FB2 running (each must end in lock with cal_fail low) and
with CLK_FB2 stopped as lor rises (each must end in FAIL through HOLD). The last case restarts the logic 4
cycles into RELOCK onto an oscillator whose band 0 starts at 4.050, 4.055 or 4.059 GHz, and allows at most
two handovers a band.

| Figure of the testbench | Value |
|---|---|
| SS_EN low after the first missing reference edge, every dropout | at most 80.0 ns |
| FLL_EN low after the first missing reference edge | at most 83.8 ns |
| locked low after the first missing reference edge | at most 78.0 ns |
| locked high again after a return in phase | 19.48 to 19.59 us |
| locked low in all after a 2 us dropout | 21.5 to 21.6 us |
| locked low after a 125 MHz error in LOCKED | 2.16 to 3.14 us |
| locked high after reset, nominal cold start | 26.92 us (LOCKED at 10.28 us) |
| FAIL after a return with CLK_FB2 stopped | 0.55 us |
| locked high again after the last of 12 bursts, from LOCKED | 19.56 us |
| locked high after the last of 12 bursts, from SEARCH | 26.30 to 26.39 us |
| CLK_REF2 cycles in HOLD before FAIL, CLK_FB2 stopped | 32 in each of 25 runs |
| cal_fail after the restart in RELOCK | 110.8 to 127.5 us, two handovers a band |

locked rises only after a good long window in LOCKED, after a cold start as after a dropout, since short
windows within one count pass an oscillator held 30 to 60 MHz off at a rail. Two short windows take at least
2.05 us, so an error in lock drops locked 2.2 to 3.1 us after it starts. A dropout that raises lor drops
locked, and the sequencer relocks through HOLD and RELOCK. Of 5 missing edges, four phases of eight raised
lor, and 6 to 8 missing edges raised it at every phase; a dropout that leaves lor low keeps LOCKED, locked and
FLL_EN low.

HOLD ends in FAIL only when CLK_FB2 has stopped (DR34). A toggle that CLK_FB2 flips every cycle is read
through two CLK_REF2 flops, and each change restarts HOLD's timer, so the cycles of separate short returns no
longer add up to HOLD_TIMEOUT_CYCLES while the oscillator runs. The testbench of c5ac3aa on the RTL of
3d387c2 (Icarus, outside the bench) latched FAIL with cal_fail for bursts of 6 and 8 edges from LOCKED and
of 6 edges during SEARCH, at every stop length. A new calibration now clears the excuse of a dropout from
lock together with the count of returns to the FLL (DR35). In the same run the restart in RELOCK gave band 0
three handovers at each of the three floors.

The bench also times the logic's latencies that the loop model uses (the count handshake, HOLD after a
return, the first search window and the gap between search bits) and fails when the model's differ. They
did not change: the falling-edge count now registered before the sum (see the flow below) returns a
window's count 5 to 6 cycles after its close, where it took 4 to 6, so the latest case is the same. The
testbench's cold start is a sequence check with an assumed preset time constant, not a figure of the design:
the model gives the cold-start row.

### Flow

The flow bench (`make flow`, `flow/run_flow.py`) takes `lulsa_ctrl` through the kit's stock OpenROAD flow
on sky130hd from synthesis (Yosys with read_slang) to detailed routing, and times it at the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5% early and late derate. Both clocks
are 62.5 MHz. They are not put in asynchronous clock groups, because OpenSTA drops every `set_max_delay`
between such groups. Each crossing of the table in `rtl/README.md` is instead bounded to half a period with
no hold check, and a crossing pattern that matches no register stops the flow. The flop that sets the
loss-of-reference flag is taken as `lor` or as `lor_set`, since a synthesis may merge it into lor or keep
it. The figures below come from `signoff sim signoff/lulsa.toml flow` on af33159, routed only (the flow's
fill, GDS and final report are not run, nor DRC or LVS of the routed block).

| Figure | slow | fast |
|---|---|---|
| setup slack | 4.602 ns | 6.761 ns |
| hold slack | 0.368 ns | 0.083 ns |
| violations after detailed routing | 0 | |
| cells, without fill and tap cells | 1665 | |
| cell area, without fill and tap cells | 17,368 um2 | |
| die | 231.3 um square | |

The falling-edge count of CLK_FB2 is taken on the rising edge before the sum, and the window closes a
whole cycle after that count's last step, so the sum is a full-cycle path. Until then the setup margin at
the slow corner was the half-cycle path from that count through the ripple adder, which read -0.97 ns
before the flow's repair on 554fb05 and +0.387 ns after it in the CI run of 545e327. With CLK_FB2's toggle
added for HOLD the repair left it at -0.898 ns (`signoff sim` of the flow bench on the change before it was
committed). After global routing on c5ac3aa the worst CLK_FB2 path runs from the rising-edge count through
the adder, a whole cycle. The slow Liberty is at 100 C, since the kit gives none at 110 C, and both corners
take the kit's one nominal wire extraction. The flow's detailed routing reuses the pin access of global
routing (`DETAILED_ROUTE_ARGS = -no_pin_access`), which gave the same violations at every iteration in half
the CPU time. A netlist with the sequencer's wait after PRESET at 30 cycles stopped in detailed routing with
that setting (DRT-0218), and with the pin access computed again missed setup on the half-cycle path by
0.19 ns, so the wait was kept at 20 cycles (`preset_wait` in `signoff/pending`). The wait of 30 cycles has
not been run through the flow since the sum was registered.

### CPU time

Each bench's CPU time in the CI run of fe07dda, from the figures that the benches print (ngspice, Icarus,
OpenROAD and the other tools they start and, for the loop bench, the script as well). Nothing else ran on
the machine, and signoff ran up to eight bench runs at once on its 8 threads, with the loop bench's two
transistor runs side by side.

| Bench | tt | ss_hot | ff_cold | Runs a sign-off | Share of the sign-off |
|---|---|---|---|---|---|
| vco | 335 s | 312 s | 348 s | 3 | 16.6 min |
| bands | 45 s | | | 1, and 1 more at tt for the swapped-bits fault (48 s) | 1.5 min |
| divider | 102 s, 26 to 31 s a mismatch sample | 91 s | 127 s | 3 and 5 mismatch samples | 7.7 min |
| divider, drawn block's configuration | 85 s | 74 s | 107 s | 3 | 4.4 min |
| detector | 52 s, 43 to 50 s a mismatch sample | 48 s | 49 s | 3 and 10 mismatch samples | 10.1 min |
| model, with the jitter estimate | 413 s | 420 s | 411 s | 3, and 1 more at tt for the pump-mirror fault (427 s) | 27.9 min |
| loop | 1223 s | 1145 s | 1384 s | 3 | 62.5 min |
| logic | 79 s | | | 1, and 1 more for the reversed-search fault (87 s) | 2.8 min |
| flow | 198 s | | | 1 | 3.3 min |

The simulation adds up to 136.8 CPU-minutes, against the 100 to which the sign-off is held, and the loop
bench at tt and ff_cold (20.4 and 23.1 CPU-minutes) is past the 20 held for one bench run. The budget is
not met, and stays open in `signoff/pending` (`cpu_budget`). Two things add up to the miss. The loop
bench's two transistor runs of 65 to 73 reference cycles each, which the comparison with the model needs,
take 720, 640 and 855 s at tt, ss_hot and ff_cold, against 174 s for the one run of 39 cycles before; the
rest of the loop bench's 1223 s at tt is 232 s of block runs, 169 s for the settling run and 102 s for three
preset runs. And this machine is slower than the one of the CI run of 25efa48: the benches that did not
change read 1.3 to 1.5 times their CPU time there (the vco bench 335 s at tt against 227 s), so the same
benches without the twin runs would have come to about 110 CPU-minutes here. The loop bench's time-out
(`minutes` in `signoff/lulsa.toml`) is 60 minutes, which its 15 to 17 minutes of wall time here leave room
for on a machine three times slower, and every other bench's is three times its slowest wall time here or
more (the flow's was raised from 8 to 10 minutes after this run, which took 188 s). The
faults are judged at tt alone, on project rows that repeat a row of the specification there. The whole CI
run took 29 minutes on 8 threads (the drawn block's configuration 110 s, the loop's 1567 s), and the unit
tests 31 s.

## Running it

The project needs `signoff`, the project's sign-off command, together with ngspice, OpenVAF, Icarus
Verilog, Verilator, Yosys and the SKY130 kit under `$PDK_ROOT`. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

On a fresh machine, the loop bench at the typical corner (the main job) is

    python3 -m pip install -r requirements.txt && make build loop

and the unit tests pass with

    python3 -m pip install -r requirements.txt && make test

`make signoff` runs the whole sign-off, as CI does in `.ci/run` for every configuration in `signoff/`.
`make vco`, `make bands`, `make divider`, `make chain`, `make model`, `make detector` and `make loop` run one bench at one
corner (`CORNER=ss_hot`, for example), `make logic` runs the logic bench and `make flow` the flow bench.
`make loop-whole` runs the whole transistor lock run at one corner, outside CI (about 26 CPU-minutes at tt
on a85647e), and `make handover` the whole deck released into the sub-sampling loop with a frequency error
(91 to 144 CPU-minutes at ss_hot, `OFFSETS` for offsets of one's own). `make layout` draws div2_scl_a in Magic and extracts it into `build/`
(`doc/div2_scl_a_layout.rst`), and `make build` does the same. `make tank-pattern` runs the sampler's load bench,
`make crossings` runs the blocks' shortest benches at the corner crossings (`doc/crossings.rst`), and
`make plots` remakes the PNG files in `doc/` from fresh runs (`make layout-plot` and `make
phase-noise-plot` remake one each). `python3 -m model CORNER.json` prints the
model's figures for a corner that the model bench recorded (`corner.json` in its run folder). `make
behavioural` runs the behavioural loop at the typical corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a block, and `lulsa_top.spice`, which connects them |
| `rtl/` | the control logic in SystemVerilog, one module a file, with its description |
| `tb/` | the logic's closed-loop testbench, its real-number loop model and the reset test |
| `flow/` | the logic's configuration, constraints and report script for the stock OpenROAD flow |
| `benches/` | the bench scripts that signoff runs, their measurement code, the plot scripts, the behavioural loop deck and its Verilog-A oscillator |
| `model/` | the Python loop model |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `tests/` | unit tests of the measurement code and the model, the planted faults in `tests/faults/`, with their inputs in `tests/cases/` |
| `layout/` | the Magic script that draws div2_scl_a, the script that merges its extracted fingers, and the layout plot |
| `doc/` | the loop model, the drawn divider, the jitter estimate, design review, design failures, corner crossings and plots |

Not built yet, and listed in `signoff/pending`: the behavioural loop with the RTL,
holdover and relock around the extracted loop, the duty-cycle corrector and the datasheet.
