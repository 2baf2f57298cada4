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
most 210 ns for VCTRL to settle within 1 mV at any corner or crossing, so the filter has settled before the
first count. The wider varactor raises Kv at the lock point to about -590 MHz/V.

The sub-sampling gain is K = Gm A Tp / Tref, and the loop holds the product K Kv. The pump's Gm is set by
two 69.4 kohm degeneration resistors of the loop filter's resistor type, 40 uA split tails and 17.8:1
output mirrors (about 0.8 uS), which puts K Kv at 1.08, 0.88 and 1.23 times the plan's at tt, ss_hot and
ff_cold, on the band that the search keeps (up to one count above 4.000 GHz at VSEARCH, as the logic
does). One loop gain then keeps bandwidth and peaking inside their rows over 0.73 to 1.37 times the fitted
gain at all three corners, with about 1% of loop gain to spare at each end of the common band. The pulse
is the reference's low half, so Tp follows the reference's duty cycle. The bandwidth and peaking rows hold
at every corner for a reference high time of 49.6 to 50.5% of its period, and K Kv stays within 0.73 to
1.37 times the plan's for about 44 to 59% (model bench runs of the pump, scaled from the measured 3.99 ns
pulse).

The dummy sampler on CLKB carries a copy of the pump's input pair on its hold nodes, biased as in the pump,
so that the tank sees the same load in both halves of the reference cycle. With VCTRL held, the 125 MHz
pattern of the tank's crossings fell from about -41.5 dBc to -53.7, -50.2 and -56.0 dBc at tt, ss_hot and
ff_cold (`make tank-pattern`, schematic, on the pump before its last re-set).

The loop model in `model/` (`doc/loop_model.rst`) is a discrete-time loop, one step a reference cycle,
whose detector is the pump's measured charge per cycle over a whole VCO period at the corner. It takes
every window, wait and count from `rtl/lulsa_pkg.sv`, and gives cold start, relock, bandwidth and peaking.
The model bench measures its inputs at each corner on transistors: the tuning of every band, the tank's
amplitude and common mode, the detector characteristic, R, C1 and C2, the helper pump's current, the
divide chain's delay, VSEARCH, the preset's settling and the hold leakage.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit f6aa352 (the CI run of
2026-12-21), unless the text names another run. Figures marked schematic come from transistors on the
kit's models with estimated wire loads, and from div2_scl_a's extracted layout (capacitance only, fingers
merged) wherever that block is in the deck. Figures marked extracted come from the drawn div2_scl_a alone,
loaded by div2_scl_b, and figures marked model from the loop model fitted in the same run to block
simulations at that corner. The jitter is an estimate.

| Row | Limit | tt | ss_hot | ff_cold | Source | Bench |
|---|---|---|---|---|---|---|
| lowest frequency of the lowest band | at most 3.92 GHz | 3.636 | 3.483 | 3.807 | schematic | vco |
| highest frequency of the highest band | at least 4.08 GHz | 4.402 | 4.253 | 4.555 | schematic | vco |
| least overlap of adjacent bands | at least 25 % | 87.7 | 87.5 | 87.6 | schematic | vco |
| drift room of the band chosen at either temperature extreme (the project's own row) | at least 0 mV | 171 | 171 | 234 | schematic | vco |
| tank at 95% of its amplitude after EN (the project's own row) | at most 500 ns | 314 | 448 | 120 | schematic | vco |
| lowest input frequency divided exactly by div2_scl_a | at most 3.0 GHz | 0.151 | 0.144 | 0.159 | extracted | divider |
| highest input frequency divided exactly | at least 4.5 GHz | 14.0 | 10.8 | 17.1 | extracted | divider |
| the same, five mismatch samples at tt | at least 4.5 GHz | 14.0 in each | | | extracted | divider |
| the divider rows in the drawn block's own configuration | as above | 0.151, 14.0 | 0.144, 10.8 | 0.159, 17.1 | extracted | divider (div2_scl_a) |
| cold start from reset to a phase error held within 10 ps | at most 12 us | 6.89 | 7.06 | 7.13 | model | model |
| relock after 2 us without reference, longest over the returning phase | at most 2 us | 0.832 | 0.736 | 0.760 | model | model |
| closed-loop bandwidth, the one nearest a limit of 0.73, 1.0 and 1.37 times the fitted gain | 3 to 6 MHz | 5.91 | 3.01 | 3.07 | model | model |
| closed-loop peaking, largest of the same three | at most 2 dB | 1.29 | 1.07 | 1.66 | model | model |
| integrated jitter, 10 kHz to 62.5 MHz (estimate) | at most 1.5 ps | 0.739 | 0.629 | 0.844 | model | model |
| the same (stretch) | at most 1.0 ps | 0.739 | 0.629 | 0.844 | model | model |
| area, coil included (stretch) | none | 0.162 mm2 | 0.162 mm2 | 0.162 mm2 | model | model |
| 125 MHz reference spur from VCTRL in lock and Kv | at most -42 dBc | -74.7 | -75.7 | -74.1 | schematic | detector |
| static phase error before trim, ten mismatch samples at tt (stretch) | at most 4 ps | **3.2 to 13.5 in nine; one not measured** | | | schematic | detector |
| largest phase error over the last 20 reference cycles, at tt | at most 10 ps | 4.85 | | | schematic | loop |
| the same, at every corner | at most 10 ps | 4.85 | 2.14 | 5.99 | schematic | loop |
| phase error at the first active reference edge | at least 50 ps | 54.3 | 54.4 | 55.4 | schematic | loop |
| model against transistors after a 10 ps phase step | at most 20 % | **21.02** | **159.3** | **22.20** | both | loop |
| total power in lock, at tt | at most 40 mW | 17.9 | 15.9 | 19.6 | schematic | loop |
| 125 MHz spur from the tank's crossings in lock (the project's own row) | at most -42 dBc | -54.6 | -62.7 | -56.1 | schematic | loop |
| differential output swing into 100 fF a side (stretch) | at least 400 mV | 1444 | 1393 | 1376 | schematic | loop |
| output duty-cycle error (stretch) | at most 2 % | 0.003 | 0.017 | 0.002 | schematic | loop |
| deterministic jitter of the output edges, noiseless run (stretch) | at most 2 ps | 0.39 | 1.06 | 0.41 | schematic | loop |
| failed checks of the logic bench | 0 | 0 | | | RTL | logic |
| outputs unknown after reset in Icarus | 0 | 0 | | | RTL | logic |
| cases run by the logic bench | at least 8 | 16 | | | RTL | logic |

Figures in bold miss their limit. The configuration of the drawn block, `signoff/div2_scl_a.toml`, ended
SIGNOFF PASS (DRC, LVS, capacitance extraction and its three divider rows), and `signoff/lulsa.toml` ended
SIGNOFF OPEN with every failure listed in `signoff/pending`. The bandwidth row is taken on the band that the
search keeps, up to one count above 4.000 GHz at VSEARCH as the logic does. One loop gain then passes at
every corner with about 1% of loop gain to spare at each end of the common band, because the gain window
of 0.73 to 1.37 spans nearly the 2:1 of the limits. The discrete loop, which adds the sampling and the
pulse's delay, reads 6 to 8% higher than the linear loop from which the row is taken (6.51 MHz at tt at
1.37 times the gain; `doc/failures.rst`). The model's agreement with the transistors and the static phase
error under mismatch are listed in `signoff/pending`. Not built yet in this run, and listed there too: the
flow.

### Figures that moved

Against the CI run of 1d8610d, three changes landed: the drawn div2_scl_a in every deck that holds it, the
oscillator's tail mirror diode split into eight copies (for the jitter), and the bias core at 100 uA with
its start-up kick. The divider moved most. The extracted wiring adds 18 to 19 fF to each latch output
against the 2 to 4 fF that the schematic's estimates assumed, so the highest input frequency fell from 19.3,
14.9 and 23.7 GHz to 14.0, 10.8 and 17.1 GHz (27 to 28%), and the lowest from 0.205, 0.205 and 0.228 GHz to
0.151, 0.144 and 0.159 GHz. The band edges fell by 8 to 18 MHz (floor 3.646, 3.491 and 3.818 GHz before),
about as much as the drawn block's load lowered them in the layout's own comparison
(`doc/div2_scl_a_layout.rst`), and the drift room rose from 152, 153 and 211 mV. The loop's largest error
over the last 20 cycles moved from 4.22, 2.27 and 5.45 ps to 4.85, 2.14 and 5.99 ps, the model's agreement
from 21.57, 156.9 and 24.55% to 21.02, 159.3 and 22.20%, and total power at tt from 17.3 to 17.9 mW. Cold
start moved by -0.15 to +0.13 us, relock at tt from 0.744 to 0.832 us, the area from 0.150 to 0.162 mm2, and
bandwidth, peaking and the tank's spur by less than 0.03 MHz, 0.01 dB and 0.4 dB. Apart from the divider's
own figures, these moves were not split by cause.

### Detector and pump

The detector bench (`make detector`) runs ref_buffer, sspd, pulser, gm_pump and loop_filter with the tank
as a source at the amplitude, common mode and lock voltage of a vco_lc run on its coil in the same bench,
and the reference through 50 ohm. The reference spur comes from the 125 MHz component of VCTRL in lock,
78.9, 68.9 and 89.8 uV at tt, ss_hot and ff_cold, and the bench's own Kv (-583, -595 and -547 MHz/V). It
lies more than 30 dB inside the row. The loop bench's spur from the tank's crossings stays beside it,
since the tank's loading makes a spur that VCTRL does not show (DR13), and is about 20 dB larger.

The static phase error is the phase at which the pump's net charge per cycle is zero, from the effective
sampling instant, both held for tens of cycles because the sampler's coupling capacitors carry part of each
sample into the next. It is 2.37, 3.34 and 2.70 ps without mismatch. In the ten mismatch samples at tt it
was 3.2 to 13.5 ps in nine, seven of them beyond the stretch row's 4 ps. The fifth sample's bench stopped
because its characteristic was still linear at the early end of the fixed sweep. Its stepped sweep puts the
pump's zero about 21 ps from the instant. The miss comes from the pump's small output mirrors, whose
mismatch leaves an offset charge that only a held phase error cancels. Output mirrors about sixteen times
larger in area that still settle within the pulse, or an offset trim, would remove it. The linear range
about the lock point is 56.5, 53.7 and 47.8 ps, and a tank 10 ps early or late draws a correcting charge of
+0.95 and +1.14 fC at tt (+0.72 and +0.88 fC at ss_hot, +1.13 and +1.27 fC at ff_cold), each printed
positive when it corrects (DR1).

### Jitter estimate

The model bench estimates the jitter at every corner (`doc/jitter_estimate.rst`). The oscillator's
impulse sensitivity function comes from 16 kicks of 20 fC at spread phases in one transient at the lock
band and voltage, and every source's spectrum from `.noise` at its bias, flicker included. The
sampler, pump, filter resistor and reference buffer each go through their own transfer function from the
model. The tail mirror's upconverted flicker dominates (657, 475 and 794 fs alone), then the pump (263,
311 and 233 fs) and the filter resistor (208, 266 and 161 fs). `doc/phase_noise.png` shows the phase
noise by source at tt. ngspice's devices are silent in transient, so no noiseless transient's jitter is
given as random jitter. The loop bench's periodic jitter is deterministic.

### Oscillator and divider

Kv at the lock point is -585, -600 and -549 MHz/V at tt, ss_hot and ff_cold. The search chooses band 4, 6
and 1, and the lock voltage is 0.948, 0.813 and 1.013 V against a VSEARCH of 0.945, 0.837 and 1.035 V. The tank's differential amplitude
at the lock point is 1.30, 1.17 and 1.36 V. The varactors' wells sit on VDD, so the supply pushes the
frequency by +134, +126 and +106 MHz/V at the lock band. The room below and above VSEARCH, which the search
needs, is 150 and 125 MHz at tt, 176 and 100 MHz at ss_hot and 113 and 151 MHz at ff_cold (vco bench).
From EN the tank reaches 95% of its amplitude in 314, 448 and 120 ns, inside the sequencer's start-up wait
of 512 ns, because the bias core's start-up circuit kicks it on at once.

The divider bench drives div2_scl_a like the tank, at the amplitude and common mode of a vco_lc run on its
coil in the same bench, through half the coil's loss resistance (201 to 241 ohm a side). It scans away from
4 GHz until the divider fails on each side, and bisects each edge to 10%. The least drive that divides at
4 GHz, found to 20 mV, is 134, 137 and 146 mV of differential peak on the drawn block, against a tank
amplitude of 1.32, 1.10 and 1.43 V (135 to 146 mV in the five mismatch samples at tt).

### Loop

The loop bench measures the blocks it needs at the corner (the band that the search keeps, its lock
voltage, Kv, the sampling instant and the detector characteristic), corrects the preset with one to three
whole-deck runs until the oscillator is within 0.5 MHz of 4.000 GHz at the handover (41 ns), and starts the
sub-sampling path with the first active sample about 55 ps late. After 90 reference cycles the reference's
phase steps by 10 ps, inside the detector's linear limits (-16.1 to +34.8 ps about the lock point at tt),
and the run goes on for 60 cycles. The lock rows are read over the last 20 of them. The phase error is
taken from the detector's effective sampling instant, found at the tank's own amplitude and common mode,
which lies 14.3, 21.7 and 9.1 ps before the sampler gate's VDD/2 crossing.

Every whole-deck run is solved at reltol 1e-4. At ngspice's default of 1e-3 the Newton iterations at VCTRL
stopped within about 1 mV, and the charge left at each time point acted as a leak of tens of nA, which the
loop read as several ps of static error that moved with the solver's path (a 10 ps step moved the settled
error by 3 ps at tt). At 1e-4 the error before the step settled at 2.76 ps at tt and 4.91 ps at ff_cold
in the CI run of 1d8610d, against a pump zero of 2.42 and 2.43 ps, and at 3.14 and 5.18 ps against 2.61
and 2.64 ps in this run (`doc/failures.rst`, loop bench). At ss_hot the pull-in from 54 ps
overshoots and is still under way at the step (error -17.3 ps, spread 10.5 ps over the 20 cycles before
it), so the comparison with the model there compares two different starts. At tt and ff_cold the model
and the transistors differ by 21.0% and 22.2% of the step. The transistors overshoot more and settle
more slowly than the model. The model's C2 is the filter's alone (0.81 pF), while the varactors add about
1 pF at VCTRL, and the sampler's AC coupling holds part of each change for some 50 to 130 ns; neither is in
the model yet. The bench's `first_correction_mv` reads VCTRL at the first two sampling instants, where it
rides on the varactors' ripple and on its return to C1, so it does not show the correction's sign. The sign
is shown by the model bench's characteristic, whose slope at the lock point is negative at every corner
(-0.110, -0.089 and -0.134 fC/ps), and by the pull-in itself. The lock transient at tt is in
`doc/lock_transient.png`, plotted by `benches/plot_lock.py` from an earlier CI run's loop bench (the run of
3855693, at the default tolerance and on the pump before its last re-set), and the tuning curves at the
three corners are in `doc/tuning_curves.png`, plotted by `benches/plot_tuning.py` from `signoff sim` runs
of the vco bench on the same oscillator.

The loop bench was also run at four corners that cross process, supply, temperature and the passives
(`make crossings`, `doc/crossings.rst`, on the pump before its last re-set and at the default tolerance).
It locked at ss_cold, ff_hot and ss_rc_low, missed the lock row at ff_hot by 0.5 ps, and slipped cycles at
ff_rc_high, where the varactor gates' bias was still settling at the handover. Each case is listed in
`signoff/pending`.

### Logic

The logic bench (`make logic`) runs Verilator's lint with -Wall and a Yosys synthesis of `lulsa_ctrl`
(read_slang), which must give no complaint and infer no latch, then the closed-loop testbench in Icarus and
the reset test. Lint and synthesis report no complaint, and synthesis gives 1086 generic cells. The
testbench closes the sequencer's loops around a real-number model of the oscillator (each corner's band
table and VSEARCH in `tests/cases/`, generated by `tb/make_band_tables.py` from the seven-point tuning
tables of the CI run of 3855693), the dividers, both pumps and the filter. It passes all 16 cases: a
nominal cold start, the three corners' tables, two oscillators that no band can tune to 4 GHz and a
stopped CLK_FB2 (each ending in cal_fail), reset in each of the 11 states, dropouts of 2.000 and 2.048 us
in every state and at 16 points of the long window, returns 20, 60 and 125 MHz off, 64 returns from lock
at shifted phases, 1 to 5 missing reference edges in lock, the phase of CLK_REF2 swept against CLK_FB2 at
equal frequency, and the count's resolution at 4.001, 4.000 and 4.045 GHz. In the dropouts SS_EN fell at
most 80.0 ns and FLL_EN at most 84.6 ns after the first missing reference edge, against 100 ns. The bench
also times the logic's latencies that the loop model uses (the count handshake, HOLD after a return, the
first search window and the gap between search bits) and fails when the model's differ. The testbench's
cold start is a sequence check with an assumed preset time constant, not a figure of the design: the model
gives the cold-start row.

### CPU time

Each bench's CPU time in the CI run of f6aa352, from the figures that the benches print (ngspice and the
scripts). Other runs shared the machine at the lowest priority (a load of 12 to 20 on 8 threads), and the
benches' CPU times rose by 1.3 to 2 times against `signoff sim` runs of the same commit on a quieter
machine, which are given in brackets.

| Bench | tt | ss_hot | ff_cold | Runs a sign-off | Share of the sign-off |
|---|---|---|---|---|---|
| vco | 696 s (428 s) | 685 s | 725 s | 3, and 1 more at tt for the swapped-bits fault (694 s) | 47 min |
| divider | 200 s (96 to 114 s), 157 to 199 s a mismatch sample | 170 s | 239 s | 3 and 5 mismatch samples | 25 min |
| divider, drawn block's configuration | 200 s | 171 s | 236 s | 3 | 10 min |
| detector | 73 s (45 s), 70 to 79 s a mismatch sample | 75 s | 79 s | 3 and 10 mismatch samples | 15 min |
| model, with the jitter estimate | 565 s (360 s) | 595 s | 597 s | 3, and 1 more at tt for the pump-mirror fault (568 s) | 39 min |
| loop | 2208 s | 2266 s | 2692 s | 3 | 119 min |
| logic | under 1 min | | | 1, and 1 more for the reversed-search fault | 1 min |

The loop bench's 2208 s at tt split into 351 s of block runs, 126 s of preset runs and 1708 s for the lock
run of 155 reference cycles at reltol 1e-4 (1377 s in the CI run of 1d8610d). The simulation adds up to
about 256 CPU-minutes in this run. Where the quieter runs stand in for each bench, and the CI run of
1d8610d for the loop bench, it comes to about 170, inside the 180 to which the sign-off is held so that CI
fits its 120 minutes on a machine of 2 cores. The faults are judged at tt alone, on project rows that
repeat a row of the specification there. The whole run took 82 minutes on 8 threads, and the unit tests
23 s. A first CI run of the same commit, with the other runs at normal priority, failed: the loop bench at
tt reached its time-out of 60 minutes of wall time before its lock run ended. The sign-off's CPU time
stays open in `signoff/pending` until a CI run on a machine of its own shows it.

## Running it

The project needs `signoff`, the project's sign-off command, together with ngspice, OpenVAF, Icarus
Verilog, Verilator, Yosys and the SKY130 kit under `$PDK_ROOT`. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

On a fresh machine, the lock run at the typical corner (the main job) is

    python3 -m pip install -r requirements.txt && make loop

and the unit tests pass with

    python3 -m pip install -r requirements.txt && make test

`make signoff` runs the whole sign-off, as CI does in `.ci/run` for every configuration in `signoff/`.
`make vco`, `make divider`, `make model`, `make detector` and `make loop` run one bench at one corner
(`CORNER=ss_hot`, for example), and `make logic` runs the logic bench. `make layout` draws div2_scl_a in
Magic and extracts it into `build/` (`doc/div2_scl_a_layout.rst`), and `make build` does the same. `make tank-pattern` runs the sampler's load bench,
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
| `benches/` | the bench scripts that signoff runs, their measurement code, the plot scripts, the behavioural loop deck and its Verilog-A oscillator |
| `model/` | the Python loop model |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `tests/` | unit tests of the measurement code and the model, the planted faults in `tests/faults/`, with their inputs in `tests/cases/` |
| `layout/` | the Magic script that draws div2_scl_a, the script that merges its extracted fingers, and the layout plot |
| `doc/` | the loop model, the drawn divider, the jitter estimate, design review, design failures, corner crossings and plots |

Not built yet, and listed in `signoff/pending`: the logic's flow, the behavioural loop with the RTL,
holdover and relock around the extracted loop, the duty-cycle corrector and the datasheet.
