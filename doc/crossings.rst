Corner crossings
================

The sign-off corners move process, supply, temperature and the passives together (tt, ss_hot and
ff_cold). The ranges of the specification also allow a slow process when cold, a fast process when hot
at the low supply, and passives that move against the transistors. Each block's shortest bench is run
once at these crossings, outside CI, by ``make crossings``.

The target writes ``build/crossings/lulsa_crossings.toml`` from ``signoff/lulsa.toml`` and its limits
with the crossing corners in place of the locked ones, checks it with ``signoff validate``, and runs
``signoff sim`` on each bench at every crossing corner. The configuration stays in ``build/``, so CI
never runs it. Its output goes to ``build/crossings/results.txt``, with the commit that was run.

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
vco      vco_lc, coil_pi, bias, with div2_scl_a, div2_scl_b, cml_buffer and sspd as loads
preset   bias and loop_filter, with 2 pF on VCTRL
=======  ==============================================================================================

``python3 benches/crossings.py --bench preset`` runs the preset bench alone, and ``make preset-settling``
runs it at the sign-off corners from a configuration in ``build/``.

pfd and cp_helper have no bench shorter than the loop bench, whose pre-runs and lock run take about
40 CPU-minutes a corner. The loop bench was not run at the crossings, so the helper loop's blocks and the
lock rows are not covered here.

Results
-------

The run below was made with ``make crossings`` on commit ef09768, which holds the sampler's dummy pump
pair and the merged ``oscillator`` and ``blocks`` branches (up to commits c7b376d and 39b9392).

The tank bench's spur is read from the 125 MHz component of the tank's rising crossings with VCTRL held
by a bench source, so it shows the load's share of the reference spur and not the loop's. The row of at
most -42 dBc is the crossing configuration's own, on this figure.

==========  =========  =========  ==========  ==========  =====
Corner      Spur       Pattern    VCTRL held  Kv          CPU
==========  =========  =========  ==========  ==========  =====
ss_cold     -48.8 dBc  0.74 ps    0.986 V     -651 MHz/V  261 s
ff_hot      -52.3 dBc  0.43 ps    0.895 V     -493 MHz/V  231 s
ss_rc_low   -52.0 dBc  0.48 ps    1.044 V     -568 MHz/V  168 s
ff_rc_high  -49.2 dBc  0.68 ps    0.901 V     -521 MHz/V  170 s
==========  =========  =========  ==========  ==========  =====

The pattern is peak to peak over the reference phase. The bench tuned band 4 to 4.000 GHz at every
corner and placed the sampling instant near the tank's rising crossing from a first run. The largest
distance between them over the pattern window was 5 to 19 ps at three corners and 31.9 ps at
ff_rc_high, so the kick at the clock edges is weighed a little differently from lock there.

The divider bench drives div2_scl_a through 201 to 241 ohm a side (half the coil's parallel loss
resistance) at the amplitude and common mode of the tank in band 4 at VCTRL = 0.85 V. The
specification asks for a low edge of at most 3.0 GHz and a high edge of at least 4.5 GHz.

==========  ===========  ==========  ========  =========  ===============  =======
Corner      Tank drive   Common      Low edge  High edge  Least amplitude  CPU
==========  ===========  ==========  ========  =========  ===============  =======
ss_cold     1289 mV      0.789 V     0.139     18.96      111 mV           335 s
ff_hot      1268 mV      0.899 V     0.284     17.09      277 mV           271 s
ss_rc_low   1336 mV      0.806 V     0.203     15.39      298 mV           213 s
ff_rc_high  1238 mV      1.078 V     0.209     21.05      116 mV           261 s
==========  ===========  ==========  ========  =========  ===============  =======

Edges are in GHz and amplitudes are differential peaks. Every divider row is met at every crossing.

The oscillator bench found every band and the search's choice at each crossing. The drift row is the
project's own (the band chosen at one temperature extreme must still lock inside 0.45 to 1.25 V at the
other).

==========  =========  ==========  ========  ====  ===========  ==========  ==========
Corner      Floor      Ceiling     Overlap   Band  Kv           Amplitude   Drift room
==========  =========  ==========  ========  ====  ===========  ==========  ==========
ss_cold     3.562 GHz  4.350 GHz   85.2 %    6     -689 MHz/V   1.134 V     153 mV
ff_hot      3.723 GHz  4.460 GHz   89.1 %    2     -512 MHz/V   1.144 V     164 mV
ss_rc_low   3.756 GHz  4.542 GHz   89.6 %    1     -568 MHz/V   1.213 V     132 mV
ff_rc_high  3.555 GHz  4.304 GHz   84.4 %    6     -613 MHz/V   1.078 V     198 mV
==========  =========  ==========  ========  ====  ===========  ==========  ==========

The amplitude is the smallest differential peak over every band and control voltage. Every oscillator
row is met at every crossing. The bench prints no CPU time. It ran for about 4 minutes a corner with two
simulations at a time.

The preset bench starts VCTRL and C1 at 0 V and at the supply, raises PRESET, and reads the time after
which each stays within 5 mV and within 1 mV of VSEARCH's settled level. The runs below are from the
preset bench on commit e9af9c7, four crossings with ``python3 benches/crossings.py --bench preset`` and the
sign-off corners with ``make preset-settling CORNER=tt,ss_hot,ff_cold``.

==========  ========  =============  =============  =============  =============  =============
Corner      VSEARCH   C1, 5 mV       C1, 1 mV       VCTRL, 5 mV    VCTRL, 1 mV    C1 from VDD,
                      from 0 V       from 0 V       from 0 V       from 0 V       5 mV
==========  ========  =============  =============  =============  =============  =============
ss_cold     1.096 V   177.5 ns       199.6 ns       160.5 ns       179.1 ns       72.3 ns
ff_hot      0.762 V   73.4 ns        82.5 ns        69.1 ns        76.8 ns        60.5 ns
ss_rc_low   0.837 V   47.9 ns        85.5 ns        64.0 ns        80.8 ns        62.5 ns
ff_rc_high  1.026 V   176.7 ns       188.3 ns       172.3 ns       209.8 ns       85.3 ns
tt          0.945 V   114.5 ns       128.3 ns       109.2 ns       121.0 ns       47.0 ns
ss_hot      0.837 V   112.4 ns       146.5 ns       112.4 ns       136.9 ns       82.3 ns
ff_cold     1.035 V   101.2 ns       130.1 ns       98.0 ns        128.4 ns       58.0 ns
==========  ========  =============  =============  =============  =============  =============

From 0 V the cold corners, where VSEARCH is highest, are the slowest. Every run took about 2 s of CPU.
The first search window is requested 368 ns after PRESET.

No block stopped working and no row that was run was missed at any crossing.

Every figure is from a schematic simulation (transistors on the kit's models with estimated wire loads).
