Corner crossings
================

The sign-off corners move process, supply, temperature and the passives together (tt, ss_hot and
ff_cold). The ranges of the specification also allow a slow process when cold, a fast process when hot
at the low supply, and passives that move against the transistors. Each block's shortest bench, and the
loop bench for the blocks and rows that only it covers, is run once at these crossings, outside CI, by
``make crossings``.

The target writes ``build/crossings/lulsa_crossings.toml`` from ``signoff/lulsa.toml`` and its limits
with the crossing corners in place of the locked ones, checks it with ``signoff validate``, and runs
``signoff sim`` on each bench at every crossing corner. The configuration stays in ``build/``, so CI
never runs it. Its output goes to ``build/crossings/results.txt``, with the commit that was run.

The rows are the sign-off configuration's, without the mismatch rows. A row that the sign-off holds to
the typical corner (total power) is judged at every crossing, and ``lock_typical`` is left out because
``lock_every_corner`` sets the same bar. The tank bench's spur has a row of its own, ``held_tank_spur``.

The loop bench runs first, at all four corners together with one ngspice process each, because it takes
about 30 CPU-minutes a corner. The tank, divider and chain benches then run two corners at a time, and the
vco bench one corner at a time with two simulations each, so at most four ngspice processes run at once.

Corners
-------

==========  =======  ======  ======  =============  ======
Corner      Process  VDD     Temp    Res and cap    coil_q
==========  =======  ======  ======  =============  ======
ss_cold     ss       1.71 V  -40 C   high           10
ff_hot      ff       1.71 V  110 C   low            12
ss_rc_low   ss       1.71 V  110 C   low            12
ff_rc_high  ff       1.89 V  -40 C   high           10
==========  =======  ======  ======  =============  ======

The slow and cold corner is taken at the low supply as well, because that leaves the least headroom. In
the last two corners the coil's Q moves with the other passives.

Benches
-------

=======  ==============================================================================================
Bench    Blocks
=======  ==============================================================================================
tank     ref_buffer, sspd, pulser, gm_pump, loop_filter, bias, vco_lc, coil_pi, and as tank loads
         div2_scl_a, div2_scl_b, cml2cmos, div2_tspc and cml_buffer
divider  div2_scl_a, div2_scl_b, cml2cmos, div2_tspc (driven like the tank measured in the same run)
chain    div2_scl_a, div2_scl_b, cml2cmos, four div2_tspc and the pfd's feedback input, with bias, driven
         like the divider
vco      vco_lc, coil_pi, bias, with div2_scl_a, div2_scl_b, cml_buffer and sspd as loads
preset   bias and loop_filter, with 2 pF on VCTRL
loop     every block in the whole transistor loop, pfd and cp_helper included
=======  ==============================================================================================

``python3 benches/crossings.py --bench preset`` runs the preset bench alone, and ``make preset-settling``
runs it at the sign-off corners from a configuration in ``build/``.

Results
-------

The run below was made with ``make crossings`` on commit 0158e29, whose circuits are those of 094d6c8
(the pump with its Gm re-set, the widened varactor and the re-centred bank). The figures are from
``build/crossings/results.txt`` and the runs under ``build/crossings/``. The CPU times are those that
each bench prints (its own process and its ngspice runs), on a machine that other simulations shared at
the same time.

Tank
~~~~

The tank bench's spur is read from the 125 MHz component of the tank's rising crossings with VCTRL held
by a bench source, so it shows the load's share of the reference spur and not the loop's. The row of at
most -42 dBc (``held_tank_spur``) is the crossing configuration's own, on this figure.

==========  =========  =========  ==========  ==========  =====
Corner      Spur       Pattern    VCTRL held  Kv          CPU
==========  =========  =========  ==========  ==========  =====
ss_cold     -47.0 dBc  0.97 ps    0.985 V     -650 MHz/V  242 s
ff_hot      -49.3 dBc  0.74 ps    0.894 V     -493 MHz/V  216 s
ss_rc_low   -48.7 dBc  0.77 ps    1.043 V     -568 MHz/V  169 s
ff_rc_high  -51.7 dBc  0.66 ps    0.900 V     -520 MHz/V  170 s
==========  =========  =========  ==========  ==========  =====

The pattern is peak to peak over the reference phase. The bench tuned band 4 to within 0.46 MHz of
4.000 GHz at every corner and placed the sampling instant near the tank's rising crossing from a first
run. The largest distance between them over the pattern window was 5.2 to 18.6 ps at three corners and
31.9 ps at ff_rc_high, so the kick at the clock edges is weighed a little differently from lock there.
On the re-set pump the spur is 1.8 to 3.3 dB higher than in the run on ef09768 at the first three
corners and 2.5 dB lower at ff_rc_high, and it meets the row with at least 5 dB to spare.

Divider
~~~~~~~

The divider bench drives div2_scl_a through 201 to 241 ohm a side (half the coil's parallel loss
resistance) at the amplitude and common mode of the tank in band 4 at VCTRL = 0.85 V, and judges
div2_scl_a's output alone. div2_scl_b, cml2cmos and two TSPC stages are in the deck as its load, but their
outputs are not counted, so the figures below say nothing of the divide chain behind div2_scl_a. The
specification asks for a low edge of at most 3.0 GHz and a high edge of at least 4.5 GHz.

==========  ===========  ==========  ========  =========  ===============  =====
Corner      Tank drive   Common      Low edge  High edge  Least amplitude  CPU
==========  ===========  ==========  ========  =========  ===============  =====
ss_cold     1289 mV      0.789 V     0.138     19.03      111 mV           183 s
ff_hot      1268 mV      0.899 V     0.284     17.08      277 mV           141 s
ss_rc_low   1336 mV      0.806 V     0.106     15.41      298 mV           188 s
ff_rc_high  1238 mV      1.078 V     0.211     20.76      116 mV           212 s
==========  ===========  ==========  ========  =========  ===============  =====

Edges are in GHz and amplitudes are differential peaks. div2_scl_a's output meets every divider row at
every crossing. The low edges moved by at most 0.1 GHz and the high edges by at most 0.3 GHz from the run on ef09768, and
the least amplitudes by under 1 mV. These runs came before cml2cmos and div2_tspc were mended for
ss_cold, and those blocks reach div2_scl_a only through div2_scl_b's load.

The chain bench drives the whole divide chain of ``lulsa_top`` in the same way at 3.4, 4.0 and 4.6 GHz and
counts the tank periods in each period of CLK_FB2, at least two at each frequency. Its row
``chain_count`` allows no period other than 64. The run below was made with ``python3 benches/crossings.py
--bench chain`` on 26d9bbe, whose cml2cmos and div2_tspc were mended for ss_cold.

==========  ============  =================  ================  ========  ====
Corner      Count errors  cml2cmos output    Rise and fall     cml2cmos  CPU
==========  ============  =================  ================  ========  ====
ss_cold     0             -0.048 to 1.770 V  52.5 and 51.8 ps  0.123 mA  58 s
ff_hot      0             -0.019 to 1.755 V  44.2 and 42.2 ps  0.262 mA  59 s
ss_rc_low   0             -0.024 to 1.754 V  55.6 and 55.6 ps  0.174 mA  65 s
ff_rc_high  0             -0.027 to 1.940 V  34.9 and 35.0 ps  0.277 mA  66 s
==========  ============  =================  ================  ========  ====

The output, its 20-80% edges and the current of cml2cmos are read at 4.0 GHz. Every counted period held
exactly 64 tank periods at every frequency and crossing. On 3029708, before the mend, the bench counted
96 at 4.0 GHz and lost CLK_FB2 at 4.6 GHz at ss_cold (``doc/failures.rst``, dividers).

Oscillator
~~~~~~~~~~

The oscillator bench found every band and the search's choice at each crossing. The drift row is the
project's own (the band chosen at one temperature extreme must still lock inside 0.45 to 1.25 V at the
other).

==========  =========  ==========  ========  ====  ===========  ==========  ==========  =====
Corner      Floor      Ceiling     Overlap   Band  Kv           Amplitude   Drift room  CPU
==========  =========  ==========  ========  ====  ===========  ==========  ==========  =====
ss_cold     3.562 GHz  4.350 GHz   85.2 %    6     -689 MHz/V   1.134 V     153 mV      424 s
ff_hot      3.723 GHz  4.460 GHz   89.1 %    2     -512 MHz/V   1.144 V     164 mV      387 s
ss_rc_low   3.756 GHz  4.542 GHz   89.6 %    1     -568 MHz/V   1.213 V     132 mV      406 s
ff_rc_high  3.555 GHz  4.304 GHz   84.4 %    6     -613 MHz/V   1.078 V     198 mV      413 s
==========  =========  ==========  ========  ====  ===========  ==========  ==========  =====

The amplitude is the smallest differential peak over every band and control voltage. Every oscillator
row is met at every crossing, with the same figures to the digits shown as in the run on ef09768. Only
the varactors' drain perimeter has changed in the oscillator since then.

The preset bench starts VCTRL and C1 at 0 V and at the supply, raises PRESET, and reads the time after
which each stays within 5 mV and within 1 mV of VSEARCH's settled level. The runs below are from the
preset bench on commit df5f7be (the filter re-set to 48 pF), four crossings with ``python3 benches/crossings.py --bench preset`` and the
sign-off corners with ``make preset-settling CORNER=tt,ss_hot,ff_cold``.

==========  ========  =============  =============  =============  =============  =============
Corner      VSEARCH   C1, 5 mV       C1, 1 mV       VCTRL, 5 mV    VCTRL, 1 mV    C1 from VDD,
                      from 0 V       from 0 V       from 0 V       from 0 V       5 mV
==========  ========  =============  =============  =============  =============  =============
ss_cold     1.096 V   263.2 ns       291.6 ns       251.6 ns       278.4 ns       80.8 ns
ff_hot      0.762 V   94.1 ns        105.0 ns       90.6 ns        100.4 ns       71.5 ns
ss_rc_low   0.837 V   79.4 ns        110.7 ns       84.8 ns        106.0 ns       66.1 ns
ff_rc_high  1.026 V   250.6 ns       273.3 ns       247.4 ns       269.2 ns       100.7 ns
tt          0.945 V   153.8 ns       175.1 ns       150.4 ns       169.8 ns       52.2 ns
ss_hot      0.837 V   129.7 ns       188.3 ns       118.3 ns       182.9 ns       92.1 ns
ff_cold     1.035 V   140.7 ns       150.4 ns       138.3 ns       147.4 ns       67.9 ns
==========  ========  =============  =============  =============  =============  =============

From 0 V the cold corners, where VSEARCH is highest, are the slowest, since VSEARCH's source then charges
the 48 pF of C1 through a larger step. Every run took about 1 s of CPU. The first search window is requested
368 ns after PRESET, 1.4 times the slowest settling within 5 mV.

Loop
~~~~

The loop bench measures the blocks at the corner, corrects the preset with whole-deck starts, and runs
the whole transistor loop from a start about 55 ps late. The reference's phase steps by 10 ps after
90 reference cycles, and the run goes on for 60 cycles. The lock rows are read over the last 20.

==========  ====  ===========  ===========  =========  ============  ==================  =======
Corner      Band  Kv           Sample skew  Pump zero  Charge slope  Linear range        Preset
==========  ====  ===========  ===========  =========  ============  ==================  =======
ss_cold     6     -682 MHz/V   -16.40 ps    -0.80 ps   -0.091 fC/ps  -17.75 to 30.25 ps  1.150 V
ff_hot      2     -511 MHz/V   -14.45 ps    +5.66 ps   -0.136 fC/ps  -7.19 to 27.76 ps   0.703 V
ss_rc_low   1     -565 MHz/V   -19.31 ps    +0.40 ps   -0.149 fC/ps  -16.20 to 10.45 ps  0.795 V
ff_rc_high  6     -606 MHz/V   -10.56 ps    +2.45 ps   -0.099 fC/ps  -18.75 to 19.90 ps  1.102 V
==========  ====  ===========  ===========  =========  ============  ==================  =======

The preset took three whole-deck starts at every corner. It left the oscillator predicted at -0.130,
-0.102, -0.043 and -0.116 MHz from 4.000 GHz once VCTRL had returned to C1, from a gap of 6.7, 2.8,
2.6 and 13.1 mV at the handover. The step moves the error toward the low limit of the detector's
linear range, and the first error after it stayed inside that limit by at least 4.8 ps (ff_hot).

==========  ===========  ===============  ===============  ===============  ======
Corner      Start error  Settled error    Largest error    Model agreement  CPU
==========  ===========  ===============  ===============  ===============  ======
ss_cold     53.45 ps     2.30 ps (1.23)   4.41 ps          **27.32 %**      1789 s
ff_hot      54.53 ps     7.38 ps (0.42)   **10.50 ps**     **34.07 %**      1806 s
ss_rc_low   54.66 ps     0.07 ps (1.41)   3.85 ps          **35.89 %**      1751 s
ff_rc_high  54.27 ps     8.97 ps (236.2)  **118.97 ps**    **1285.87 %**    1832 s
==========  ===========  ===============  ===============  ===============  ======

The settled error is the mean over the 20 cycles before the step, with its span in parentheses. The
largest error is that of the last 20 cycles (``lock_every_corner``, at most 10 ps), the start error
that of the first active edge (at least 50 ps), and the model agreement the largest difference of the
two responses to the step as a share of it (at most 20%). Figures in bold miss their row.

==========  ========  =========  =======  ==========  ===============
Corner      Power     Spur       Swing    Duty error  Periodic jitter
==========  ========  =========  =======  ==========  ===============
ss_cold     10.54 mW  -49.4 dBc  1064 mV  0.023 %     1.25 ps
ff_hot      22.20 mW  -51.1 dBc  1733 mV  0.003 %     0.81 ps
ss_rc_low   19.35 mW  -52.3 dBc  1487 mV  0.003 %     1.73 ps
ff_rc_high  12.56 mW  -59.4 dBc  1063 mV  0.010 %     **6.99 ps**
==========  ========  =========  =======  ==========  ===============

The rows are at most 40 mW of power (the specification's row at tt, judged here at every crossing), at
most -42 dBc of spur from the tank's crossings in lock, at least 400 mV of swing into 100 fF a side, at
most 2% of duty error and at most 2 ps of periodic jitter. The last three are stretch rows.

The loop locked at ss_cold, ff_hot and ss_rc_low. At ff_rc_high it slipped about one VCO period every
11.5 reference cycles from the handover to the end, so the largest error, the model agreement and the
periodic jitter there come from the slips, and its spur and output figures are not those of a locked
loop. The oscillator settled 11.7 MHz slow after the handover, because the varactor gates' bias was still
settling with a time constant of about 19 ns at the high passives, which the preset correction does not
allow for. At ff_hot the row is missed by 0.5 ps, because the settled error holds the pump's own zero of
+5.66 ps and the step's tail was still 2.6 ps out at the end of the run. The model agreement is missed at
the other three crossings for the same reason as in the sign-off run: the transistors overshoot the step
by 3.0 to 4.8 ps against the model's 1.0 to 1.5 ps. Each case is described in the design failures, under
corner crossings, and listed as open.

The loop bench's CPU time split into 386 to 393 s of block runs, 141 to 148 s of preset runs and 1188 to
1280 s for the lock run of 155 reference cycles. The four corners ran together in about 34 minutes.

Summary
~~~~~~~

The chain bench counted exactly 64 tank periods in every CLK_FB2 period at every crossing, at 3.4, 4.0 and
4.6 GHz, on the mended cml2cmos and div2_tspc of 26d9bbe. Before the mend the chain failed to divide by 32
at ss_cold. Every row of the tank, divider and oscillator benches was met at every crossing, as was the
preset's settling before the first search window, in the runs named above, which came before the mend. The
loop bench missed four rows: the
lock row at ff_hot (10.50 ps) and at ff_rc_high, where the loop slipped cycles, the periodic jitter at
ff_rc_high from the same slips, and the model agreement at every crossing. The pfd and cp_helper blocks are in all four lock runs, with the helper loop disabled (FLL_EN
low) as in lock. ``make crossings`` exits with 1 for these misses.

Every figure is from a schematic simulation (transistors on the kit's models with estimated wire loads).
