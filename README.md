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

RESULTS_TABLE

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
| `model/` | the bench scripts that signoff runs, their measurement code and the plot scripts |
| `benches/` | the behavioural loop deck and its Verilog-A oscillator |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `tests/` | unit tests of the measurement code, with their inputs in `tests/cases/` |
| `doc/` | design review, design failures and plots |

Not built yet, and listed in `signoff/pending`: the Python loop model and its rows, the detector-and-pump
bench, the SystemVerilog logic with its bench and flow, the drawn divider, the planted faults and the
datasheet.
