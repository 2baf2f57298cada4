# LULSA

LULSA is a 4.000 GHz sub-sampling PLL with a frequency-locked helper loop, built as the sampling clock of a
time-interleaved ADC on a SKY130 receiver chip. It multiplies a 125 MHz reference by 32 from one 1.8 V
supply (1.71 to 1.89 V) over -40 to 110 C. In lock the LC oscillator is phase-locked by a sub-sampling
detector that has no divider in its path. A divide-by-32 chain, a tri-state PFD and a charge pump form the
helper loop that brings the oscillator close enough for the sub-sampling path to take over.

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
        +--> div2_tspc --> CLK_FB2
```

## Results

Every figure below comes from a schematic simulation (transistors on the kit's models, with estimated wire
loads) in one run of `signoff run signoff/lulsa.toml` on a clean clone, the run that CI makes. No figure
comes from the model or an extracted layout yet. The lock figures are from the loop bench, which runs the
whole `lulsa_top` deck with every block on transistors.

| Row | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| lowest frequency of the lowest band | at most 3.92 GHz | 3.619 | 3.460 | 3.793 | vco |
| highest frequency of the highest band | at least 4.08 GHz | 4.341 | 4.186 | 4.503 | vco |
| least overlap of adjacent bands | at least 25 % | 74.8 | 74.4 | 74.7 | vco |
| lowest input frequency divided exactly by div2_scl_a | at most 3.0 GHz | 1.0 or less | 1.0 or less | 1.0 or less | divider |
| highest input frequency divided exactly | at least 4.5 GHz | 8.0 or more | 8.0 or more | 8.0 or more | divider |
| the same, five mismatch samples at tt | at least 4.5 GHz | 8.0 or more in each | | | divider |
| largest phase error over the last 20 reference cycles, at tt | at most 10 ps | 4.97 | | | loop |
| the same, at every corner | at most 10 ps | 4.97 | 7.05 | 4.50 | loop |
| phase error at the first active reference edge | at least 50 ps | 55.5 | 56.1 | 55.7 | loop |
| total power in lock, at tt | at most 40 mW | 16.2 | 14.4 | 17.7 | loop |
| differential output swing into 100 fF a side (stretch) | at least 400 mV | 1447 | 1405 | 1379 | loop |
| output duty-cycle error (stretch) | at most 2 % | 0.010 | 0.027 | 0.007 | loop |
| deterministic jitter of the output edges, noiseless run (stretch) | at most 2 ps | 1.92 | 2.49 | 2.36 | loop |

The divider bench scans from 1.0 to 8.0 GHz, so its figures are the ends of the scan and the real range
is wider. Kv at the lock point is -347 MHz/V at tt, -401 MHz/V at ss_hot and -366 MHz/V at ff_cold (loop
bench), against the -200 MHz/V of the plan. The differential tank amplitude of the weakest band is
1.17 V, 0.90 V and 1.33 V (vco bench).

The loop bench finds the band and the lock voltage with the whole deck, corrects the preset until the
oscillator is within 0.5 MHz of 4.000 GHz at the handover (41 ns), and then starts the sub-sampling path
with the first active sample about 55 ps late. The phase error is taken from the detector's effective
sampling instant, which lies 14.2 ps (tt), 21.7 ps (ss_hot) and 9.5 ps (ff_cold) before the sampler gate's
VDD/2 crossing. The mean error over the last 20 cycles is 4.6, -5.5 and 3.8 ps. The pulse width is
3.99 ns at every corner, because it spans the hold half-cycle of the reference. The first pulse moves VCTRL
down at every corner (-1.9, -0.3 and -2.5 mV), as a late start must. The bench prints these as
`first_correction_mv`, and a second sign-off run reproduced every other figure of the table exactly. The lock transient at tt (`doc/lock_transient.png`) and the tuning curves at the three corners
(`doc/tuning_curves.png`) are plotted from the same run by `benches/plot_lock.py` and `benches/plot_tuning.py`.

The lock run itself (593 ns at a 5 ps step limit) took 1102 s of CPU at tt, 1114 s at ss_hot and 1137 s
at ff_cold, with the three corners running side by side. With the band search, the tuning runs, the
sampling-instant bisection and the preset runs, the loop bench took about 40 minutes a corner, and the
whole sign-off run took about 41 minutes on 8 cores.

Not measured yet, and listed in `signoff/pending`: the reference spur and the static phase error (the
detector-and-pump bench), cold start, relock, bandwidth, peaking, jitter and area (the model), the model's
agreement with the transistors, and the logic and flow rows.

## Running it

The project needs `signoff`, the project's sign-off command, together with ngspice, OpenVAF and the SKY130
kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending`.

On a fresh machine, the lock run at the typical corner (the main job) is

    python3 -m pip install -r requirements.txt && make loop

and the unit tests pass with

    python3 -m pip install -r requirements.txt && make test

`make signoff` runs the whole sign-off, as CI does in `.ci/run`. `make vco` and `make divider` run one bench
at one corner (`CORNER=ss_hot`, for example). `make plots` remakes the PNG files in `doc/` from fresh runs.
`make behavioural` runs the behavioural loop at the typical corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a block, and `lulsa_top.spice`, which connects them |
| `benches/` | the bench scripts that signoff runs, their measurement code, the plot scripts, the behavioural loop deck and its Verilog-A oscillator |
| `model/` | the Python loop model |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `tests/` | unit tests of the measurement code, with their inputs in `tests/cases/` |
| `doc/` | design review, design failures and plots |

Not built yet, and listed in `signoff/pending`: the Python loop model and its rows, the detector-and-pump
bench, the SystemVerilog logic with its bench and flow, the drawn divider, the planted faults and the
datasheet.
