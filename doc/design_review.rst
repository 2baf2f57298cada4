Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan. Each
finding below names the case that fails, its severity, the change made to the plan and the test or run that
covers it. No limit was eased. Where the covering test belongs to a part that is not built yet, the row says
so and the part is listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With Kv > 0 and a pump current of +Gm(HP-HN), a VCO 10 ps late sinks 3 uA, slows down and falls
       further behind. The loop settles on the falling zero crossing, 125 ps away from the measured instant.
     - high
     - Kv < 0 (a higher VCTRL gives a lower frequency), the pump drives +Gm(HP-HN), the helper's UP lowers
       VCTRL, and the loop locks on the rising crossing of VP-VN.
     - The model bench's detector characteristic at each corner: the pump's charge per reference cycle
       falls through zero with a negative slope at the lock point (-0.118, -0.088 and -0.149 fC/ps at tt,
       ss_hot and ff_cold), so a late tank lowers VCTRL and speeds the oscillator up. The loop bench's
       settling run pulls in from about 55 ps to the rising crossing at every corner, and its transistor
       run's ``correction_sign`` shows VCTRL turning the right way after a 10 ps step. The detector bench prints the pump's
       charge for a tank 10 ps early and 10 ps late, each signed so that a correcting charge is positive:
       +0.95 and +1.14 fC at tt, +0.72 and +0.88 fC at ss_hot and +1.13 and +1.27 fC at ff_cold (CI run
       of f6aa352).
   * - DR2
     - An NMOS switch with its source at the 0.9 V tank level opens 12 to 22 ps before its gate's VDD/2
       crossing, and its R C lag adds 10 to 25 ps. A perfectly locked loop reads 15 to 47 ps.
     - high
     - The phase error is taken from the detector's effective sampling instant. The loop bench finds it at
       each corner by bisecting the delay of a tank-like sine until the held HP-HN is zero, and prints the
       skew as ``sample_skew_ps``. The tank is AC-coupled onto a low bias, so the switches have real overdrive.
     - ``tests/test_measure.py`` (bisection on a sine of known delay) and the loop bench at each corner.
   * - DR3
     - With C1 = 20 pF the zero sits at 0.80 MHz against a 3.0 MHz crossover. At ff_cold the kit's R and C
       move it to 1.08 MHz and peaking reaches 2.1 dB at nominal gain.
     - high
     - C1 = 30 pF (zero at 0.53 MHz). The bandwidth and peaking rows then hold for a loop gain of 0.73 to
       1.37 times nominal at every corner, and A Kv is budgeted to -25% to +35% at the lock voltage.
     - The model bench's ``bandwidth_mhz`` and ``peaking_db`` at each corner, each the worst over the fitted
       gain and 0.73 and 1.37 times it, with R, C1 and C2 fitted to an AC run of the filter at the corner,
       on the band that the search keeps (up to one count above 4.000 GHz at VSEARCH, as the logic does).
       One loop gain passes at all three corners with about 1% of gain to spare at each end; the discrete
       loop, with the sampling and the pulse's delay, reads 6 to 8% higher (``doc/failures.rst``).
   * - DR4
     - A pulse width made of gate delays scales by 0.77 at ff_cold and 1.3 at ss_hot, which alone takes
       peaking to 2.3 dB and bandwidth to 5.7 MHz.
     - high
     - The pulse spans the hold half-cycle of the reference, so Tp is referred to the reference period.
     - The model bench prints ``pulse_width_ns`` at each corner (3.987, 3.994 and 3.984 ns at tt, ss_hot and
       ff_cold), and the model uses it. The loop bench ran at the four crossings on 0158e29 and the pulse
       held there (``doc/crossings.rst``).
   * - DR5
     - Lock is reported only after two 64-cycle windows (2.05 us), so the 2 us fallback always hands the
       loop back to the FLL, which pulls the VCO by up to 16 cycles and takes 3.5 to 4.2 us to relock.
     - high
     - The sub-sampling path stays on after the reference returns. The first window opens 0.5 us later, and
       the FLL is used only when a valid window is off by 3 or more, never on a timeout.
     - The logic bench's cases ``return_20mhz``, ``return_60mhz``, ``return_125mhz`` and its dropouts (no
       FLL_EN on a return in phase, the FLL after a 125 MHz move), and the model bench's ``relock_us``.
   * - DR6
     - In lock CLK_REF2 and CLK_FB2 run at one frequency with a fixed phase, so CLK_REF2 sampled by CLK_FB2
       never changes and loss of reference is asserted 64 ns into every lock.
     - high
     - ref_monitor watches a two-bit Gray count of CLK_REF2 cycles through a two-flop synchroniser. Each bit
       holds for two cycles, so a sample on a change is wrong in one bit at most, and in lock no more than
       two samples in a row agree. lor needs three quiet CLK_FB2 cycles.
     - The logic bench's ``phase_sweep`` (320 steps of 50 ps with metastable samples resolved at random, lor
       never asserted) and its dropouts (SS_EN low within 80.0 ns of every stop).
   * - DR7
     - The sequencer, lock detector and count window all run on CLK_REF2, which stops with the reference.
       HOLD is never entered, and a 2.048 us dropout wraps the counter to exactly 128.
     - high
     - Loss of reference acts in the CLK_FB2 domain, drops SS_EN directly and voids the open window. The
       div2_tspc stage that makes CLK_REF2 keeps its state through the stop.
     - The logic bench's dropouts of 2.000 and 2.048 us in every state and at 16 points of the long window
       (HOLD every time, the window voided). The div2_tspc stop test at 110 C was run once outside CI in
       scratch decks and is recorded in ``doc/failures.rst``; it is not a bench of the sign-off.
   * - DR8
     - Both edges of CLK_FB2 counted in one window always give an even count, so the resolution is 1.6%,
       not 0.8%, and a band at 4.045 GHz is kept about a quarter of the time.
     - medium
     - One counter on each edge, each with its own window synchroniser. The vco bench prints the room below
       and above VSEARCH at each corner.
     - ``room_below_mhz`` and ``room_above_mhz`` of the vco bench at each corner, and the logic bench's
       ``count_resolution`` (odd counts at 4.001 GHz, the 4.045 GHz band never kept over 128 window phases).

Second review
-------------

A second reading of the plan and the specification found four more cases. None of them was simulated by the
reviewers.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR9
     - After a long dropout at 110 C, 1 nA of leakage moves C1 by 0.1 V and the VCO returns 20 MHz off.
       The count still reads within one of 128 (31 MHz a count), so lock is reported and the FLL is barred,
       while the sub-sampling path can pull the VCO by only about 3 MHz and slips cycles.
     - high
     - Lock is also judged on a 1024-cycle window (2 MHz a count). An error of 2 or more there clears
       locked and restarts the FLL. The short window stays for the search and for gross errors.
     - The logic bench's ``return_20mhz`` and ``return_60mhz``: the FLL runs again 36.0 and 18.6 us after the
       return and the loop locks again.
   * - DR10
     - A band chosen at -40 C with lock near 0.45 V needs about 0.30 V at 110 C, because the varactor's
       curve moves by about 0.15 V. That is outside the pump's compliance, and every row calibrates afresh
       at its own temperature, so none of them shows it.
     - high
     - The case held on the first cut at the tt process: calibrated hot, band 6 locked near 1.07 V, and at
       -40 C it stayed at 4.022 GHz with VCTRL at 1.3 V. The varactor is now 1.5 times wider against a bank
       0.77 times smaller, so each band spans 340 to 430 MHz over 0.4 to 1.3 V with steps of about 50 MHz,
       and VSEARCH falls with temperature at about the rate of a fixed band's lock voltage (-1.77 mV/K
       against -1.82 mV/K at tt).
     - The vco bench's ``drift_room_mv`` at each corner, the project's own row ``drift_room`` (at least 0 mV).
   * - DR11
     - A dropout during FLL acquisition leaves FLL_EN high while CLK_REF2 is stopped. The PFD sees only
       feedback edges and drives VCTRL to the rail, and on return the sequencer goes through HOLD to the
       sub-sampling path with the VCO far off.
     - high
     - Loss of reference also drops FLL_EN directly. A dropout before the first lock restarts the band
       search, one during a later FLL run restarts the FLL, and only the locked state goes through HOLD.
     - The logic bench's dropouts in the FLL and SETTLE states (FLL_EN low within 84.6 ns of every stop,
       with the helper pump slowing the testbench's oscillator during the stop).
   * - DR12
     - A 2.000 us dropout is exactly 250 reference cycles, so a noiseless model that holds VCTRL sees the
       reference return in phase and reads a relock time of about zero even with a broken relock path.
     - high
     - The relock run sweeps the returning reference's phase over one VCO period, with points near half a
       period, and reports the longest time from the first returning edge.
     - The model bench's ``relock_us``, the longest over 21 returning phases, with points 0.25, 1 and 4 ps
       either side of half a VCO period.

Review of the revision after the first loop
-------------------------------------------

The revision was read against the first loop's results and netlists. DR13 was checked against the first
loop's lock waveforms and the others by recomputing them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR13
     - The main sampler's hold nodes carry the pump's input gates and the dummy's do not, so the tank's load
       changes every half reference cycle. The first loop's tank crossings carried a 125 MHz pattern worth
       -42.0 dBc at tt, -43.4 dBc at ss_hot and -41.1 dBc at ff_cold, while VCTRL's ripple alone reads about
       -70 dBc.
     - high
     - The dummy sampler's hold nodes carry a copy of the pump's input pair, biased as in the pump. With VCTRL
       held, the tank's pattern reads -53.7, -50.2 and -56.0 dBc (``make tank-pattern``, schematic).
     - The loop bench's ``spur_dbc`` from the tank's crossings in lock at every corner, the project's own row
       ``tank_spur`` (at most -42 dBc), beside the detector bench's ``reference_spur`` row from VCTRL and Kv
       (-74.7, -75.7 and -74.1 dBc against -54.6, -62.7 and -56.1 dBc from the tank, CI run of f6aa352).
   * - DR14
     - C1 charges through the 10 kohm zero resistor while PRESET holds VCTRL, so the first search window
       counts with VCTRL some 0.2 to 0.3 V below VSEARCH.
     - medium
     - C1 is preset through its own transmission gate, and the VSEARCH source is stronger. The search
       waits 20 CLK_REF2 cycles after PRESET, so its first window is requested 368 ns after PRESET, against
       at most 263.2 ns for C1 and 278.4 ns for VCTRL to settle within 5 mV and 1 mV at any crossing.
     - The model bench's ``preset_error_mv`` at the first window and the model's cold start, which includes
       the preset's settling, and the preset bench at the crossings (``doc/crossings.rst``).
   * - DR15
     - Drift plus the search's quantisation fill about 0.71 V of the 0.80 V from 0.45 to 1.25 V, so VSEARCH
       must sit within about 0.09 V of one point.
     - high
     - Wider bands against a finer bank (see DR10) and a VSEARCH that tracks the drift near the middle of the
       range.
     - ``drift_room_mv`` of the vco bench at every corner and at the supply extremes, and the vco bench at
       the crossings (``doc/crossings.rst``).
   * - DR16
     - Two to five missing reference edges, too few for lor, add 2 or more counts to the open long window,
       so a good lock is thrown back to the FLL.
     - medium
     - A count error acts only when two valid windows in a row show it.
     - The logic bench's ``missing_edges`` (1 to 5 edges in lock) and ``short_dropouts`` (5 to 8 edges at
       eight phases of CLK_FB2). A dropout that leaves lor low keeps LOCKED, locked and FLL_EN low. One that
       raises lor now follows DR24: locked falls, and the sequencer goes through HOLD and RELOCK to lock,
       with FLL_EN low and no lol. Five missing edges raised lor at four phases of eight, and six to eight at
       every phase.
   * - DR17
     - The loop bench is a serial chain of whole-deck runs, about 40 minutes a corner, which does not fit
       CI's 120 minutes on a 2-core machine.
     - medium
     - The band, lock voltage, Kv and sampling instant come from the model bench's block runs, only the
       preset correction and the lock run use the whole deck, and the lock run's length is fixed in
       reference cycles. The loop bench tunes only the bands it can visit, the sampling instant is found by
       false position, the divider's edges are bisected to 10%, and each vco band runs in one process.
     - The CPU time of each bench, recorded in the README from the CI run of 25efa48, on a machine of its
       own: 81.2 CPU-minutes with the flow bench, every bench on the bias block (82.8 in the run of 4048740,
       101.7 in the run of 13ece77, 256 in the run of f6aa352), the largest bench run 9.1 CPU-minutes there
       (16.3 at most in earlier runs, the loop bench at ff_cold in the run of 309c8b7), and 18.2 minutes for
       the whole CI run on 8 threads, with the loop bench in the specification's two-run form (DR33).

Review of the landed loop
-------------------------

The landed netlists, benches, model and logic were read by three reviewers, one kind of fault each: the
analog circuits, the way figures are obtained, and the logic. Each finding was checked against the code and
the recorded runs. Rows whose covering test is not built yet say so, and the part is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR18
     - An off bank switch has its nodes biased at VDD and its gate at 0 V while its MIM couples the tank's
       swing onto them. At ff_cold, band 1, VCTRL 1.0 V, the off node peaks at 2.60 V. The varactor gates
       swing to about -0.5 V against an n-well at VDD. Both exceed the 1.95 V to which the kit's 1.8 V
       devices are modelled.
     - high
     - Bias the off switch nodes near the tank's common mode, tie the varactors' n-well to a quiet bias near
       1.3 V with the gates kept at VSS, and keep the sampler's nodes inside the rails.
     - Not built yet: ``device_voltage`` in ``signoff/pending``.
   * - DR19
     - The model's C2 is the filter's alone (0.81 pF), while the varactors put about 1 pF on VCTRL, and the
       sampler's AC coupling carries 0.74 to 0.96 of each held value into the next cycle. The transistors
       overshoot a 10 ps step by 2.6 ps against the model's 1.1 ps.
     - high
     - Fit C2 from VCTRL's admittance with the oscillator running, put the detector's memory into the model,
       take the rows from the discrete loop, and re-set the filter on that model.
     - The model bench's ``vctrl_capacitance_pf``, ``memory_decay`` and ``memory_share`` at each corner,
       the rows ``bandwidth`` and ``peaking`` from the discrete loop with the linear figures beside them,
       the filter re-set to 9.77 kohm, 48 pF and 1.2 pF, all in the CI run of the commit that landed them
       (README), and ``model_agreement``, met at every corner since the step's response is taken against a
       twin run without the step (DR37).
   * - DR20
     - The bandwidth rows are the worst over a fixed 0.73 to 1.37 times each corner's fitted gain, while the
       spreads that the loop meets (Kv over the lock voltages that drift and quantisation allow, the
       reference's duty cycle) are not measured.
     - high
     - The gain window becomes the measured spread within the corner, with the reference at 45 and 55% duty.
     - In part: the rows also take the loop locked at each end of the calibration's lock window, with Kv,
       amplitude and capacitance at VCTRL measured there (model bench, ``window_low_*`` and
       ``window_high_*``). The drift and duty-cycle cases are not built yet: ``measured_gain_window`` in
       ``signoff/pending``.
   * - DR21
     - The pump's output copies leave its zero 3.2 to 13.5 ps from the sampling instant in nine of ten
       mismatch samples at tt and near 21 ps in the tenth, so some parts miss the 10 ps lock row.
     - high
     - Remove the offset by chopping, a start-up trim, or mirrors that match and still settle.
     - The detector bench's static error in ten samples (stretch row, missed). The project's own 6 ps row is
       not built yet: ``static_error_mismatch`` in ``signoff/pending``.
   * - DR22
     - lor sets the flag and both synchroniser flops asynchronously, so after a dropout of 5 to 8 reference
       cycles lor_seen can change anywhere in a CLK_REF2 cycle and corrupt the state.
     - high
     - The asynchronous set acts on the flag only, which then passes an ordinary two-flop synchroniser.
     - The logic bench's ``short_dropouts``: 5 to 8 missing edges at eight phases of CLK_FB2, each raised lor
       ending in HOLD and relock, each other one keeping the lock, with every change of state checked
       against the sequencer's own changes.
   * - DR23
     - An oscillator pinned about two counts off cycles through FLL, SETTLE and TRACK for ever, without
       cal_fail or a neighbour band.
     - high
     - Count every exit to the FLL against the band, clear the count after a good long window, and do not
       count a return through HOLD.
     - The logic bench's ``no_band_edge`` cases (band 0's floor at 4.040, 4.050, 4.060 and 4.085 GHz, four
       starts each, every one ending in cal_fail with at most two handovers a band) and
       ``two_returns_20mhz`` and ``two_returns_125mhz`` (two dropouts in a row on a good band keep it).
   * - DR24
     - locked acts on long windows only and stays high through HOLD and RELOCK, for 18.6 to 36 us while the
       oscillator is 20 to 60 MHz off.
     - medium
     - Keep a short window in LOCKED, drop locked in HOLD, and assert it again only after a good long window.
     - The logic bench checks locked in every case (high only in LOCKED, never on the entry into it):
       ``error_in_lock`` (locked falls 2.13 to 3.12 us after a 125 MHz error), the dropouts (locked low at
       most 78.0 ns after the reference stops, high again 19.48 to 19.53 us after a return in phase) and the
       20, 60 and 125 MHz returns.
   * - DR25
     - With CLK_FB2 stopped during a dropout HOLD waits for ever, and after a dropout in FAIL STATUS keeps the
       lor bit.
     - medium
     - Leave HOLD for FAIL after about 32 CLK_REF2 cycles with lor_seen still set, and clear the flag in FAIL
       and IDLE.
     - The logic bench's ``feedback_stops_in_hold`` (FAIL 0.55 us after the return with CLK_FB2 stopped)
       and the dropouts in FAIL (STATUS reads lor low afterwards).
   * - DR26
     - The vco bench feeds the tail and the dividers from ideal sources, so the model's tuning, Kv and
       amplitude come from a bias that the chip does not have.
     - medium
     - Every bench biases its blocks from ``bias``, as ``lulsa_top`` does.
     - Every bench deck takes its bias currents and VSEARCH from ``bias`` (``benches/bias_block.py``), with a
       copy of the consumer's input diode on each output whose block a deck leaves out; the vco, bands,
       divider, detector, model and loop benches in the CI run of the commit that landed it (README).
   * - DR27
     - No transistor run shows the helper acquiring and the handover's switching, since the loop bench ties
       FLL_EN low and starts from a tuned preset.
     - medium
     - A make target runs the transistor loop with the helper on from the model's handover state to lock at
       tt, and the model's helper is fitted to the PFD and pump benches.
     - Not built yet: ``helper_acquisition`` in ``signoff/pending``.
   * - DR28
     - The sign-off came to about 256 CPU-minutes in the CI run of f6aa352 and about 170 on a quieter
       machine, 85 to 128 minutes on 2 cores before the build and tests.
     - medium
     - Hold the sign-off to a CPU budget shown by a CI run on a machine that nothing else shares (100
       CPU-minutes once the loop bench has its two-run form).
     - The CPU time of each bench, recorded in the README from the CI run of 25efa48 on a machine of its
       own, with every bench on the bias block and the model's VCTRL ramp: 81.2 CPU-minutes with the flow
       bench (82.8 in the CI run of 4048740). Runs with nothing else on the machine spread widely: the
       run of 13ece77, with the same benches, came to 101.7, and the run of 309c8b7 to 93.5 without the
       flow bench (106 in the run of e0f6d3c, before every deck took the KLU solver and kept only its
       written vectors).
   * - DR29
     - A DC bias on the varactor gates that keeps their oxide within 1.95 V moves every varactor share up by
       0.35 to 0.42 V, out of the 0.45 to 1.25 V control range.
     - high
     - Keep the gates at VSS and tie the n-well to a quiet bias near the top of VCTRL's range.
     - Not built yet: ``device_voltage`` in ``signoff/pending``.
   * - DR30
     - A pulse timed from the divide chain has an arbitrary phase after a relock through HOLD and can fall in
       the track phase, and a 4 ns pulse does not fit a 3.6 ns hold phase at 55% duty.
     - high
     - A duty-cycle corrector on the reference feeds both the sampler and the pulser, so the pulse is the
       sampler's own hold phase.
     - Not built yet: ``reference_duty`` in ``signoff/pending``.
   * - DR31
     - Output mirrors sixteen times larger settled in 2 to 3 ns of the 4 ns pulse and lost about 40% of the
       charge.
     - high
     - Chopping, a start-up trim, or a larger Gm so that larger mirrors settle.
     - Not built yet: ``static_error_mismatch`` in ``signoff/pending``.
   * - DR32
     - Kv spans about 2.2 to 1 between the calibration lock point and the lock voltages that quantisation and
       drift allow, about 2.3 to 1 in bandwidth against the 2 to 1 of 3 to 6 MHz.
     - high
     - Hold Kv within 1.4 to 1 over each band's lock window, by flattening it or by a slow re-centring path.
     - Not built yet: ``kv_window`` in ``signoff/pending``.
   * - DR33
     - The quiet-machine figure of about 170 CPU-minutes already holds every trim, the revision adds runs,
       and the loop bench takes 37 to 45 CPU-minutes a corner on the faster machines and 78 on a slower one,
       where a clean-clone CI run timed out in the loop bench at every corner.
     - medium
     - The loop bench takes the specification's two-run form in CI, faults run on the smallest bench that
       shows them, mismatch characteristics are taken once at tt, and no bench run exceeds 20 CPU-minutes.
     - The CI run of 309c8b7: the loop bench's settling run (behavioural oscillator and dividers, detector
       path on transistors) and its transistor run started in lock took 821, 808 and 975 s of CPU at tt,
       ss_hot and ff_cold, every bench run stayed under 16.3 CPU-minutes, and the mismatch samples of the
       divider and detector benches run only what their rows judge, at tt. The pump-mirror fault is judged
       at tt on the whole model bench (285 s), and the swapped bits now on the bands bench, every band at
       the two ends of the control range (32 s in the CI run of 13ece77, against 233 s for the whole vco
       bench in the run of 309c8b7). The sign-off came to 82.8 CPU-minutes in the CI run of 4048740 against
       the 100 held, to 101.7 in the run of 13ece77 with the same benches, and to 81.2 in the run of 25efa48
       with every bench on the bias block and two start runs fewer in the loop bench's preset. The CI run of
       fe07dda, with the loop bench's twin transistor runs (DR37) and on a machine where the unchanged
       benches read 1.3 to 1.5 times as long, came to 136.8, with the loop bench at tt and ff_cold past 20
       CPU-minutes: ``cpu_budget`` in ``signoff/pending``.

Review of the loop in its two-run form
--------------------------------------

Three readers went through the two-run loop bench, the benches on ``bias``, the model with the capacitance
at VCTRL and the sampler's memory, the re-set filter, the logic's crossing and exits and the flow, one on the
circuits, one on how the gated figures are obtained and one on the logic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR34
     - From LOCKED, a reference that returns 12 times in bursts of 6 edges with 10, 30 or 100 missing edges
       between them adds HOLD's cycles up over the separate returns and reaches FAIL with cal_fail set,
       although CLK_FB2 runs throughout. The same bursts during SEARCH end in FAIL too.
     - high
     - A toggle of CLK_FB2, passed through two CLK_REF2 flops, restarts HOLD's timer whenever it changes, so
       HOLD goes to FAIL only when CLK_FB2 has stopped.
     - The logic bench's ``stutter_locked`` and ``stutter_search`` cases (12 returns of 4, 6, 8 and 12 edges
       after stops of 10, 30 and 100 edges, each ending in lock with cal_fail low) and
       ``stutter_locked_feedback_stopped`` and ``stutter_search_feedback_stopped`` (the same bursts with
       CLK_FB2 stopped, each ending in FAIL through HOLD). Run on the earlier RTL, the bursts of 6 and 8
       edges from LOCKED and of 6 during SEARCH latched FAIL at every stop length.
   * - DR35
     - A restart 4 cycles into RELOCK keeps the excuse of the calibration before, so band 0 with its floor at
       4.056, 4.060 or 4.061 GHz gets three handovers before cal_fail.
     - low
     - ``excused`` is cleared wherever ``relapses`` is.
     - The logic bench's ``restart_in_relock`` case, at most two handovers a band at each floor. On the
       earlier RTL band 0 got three at all three floors. Since the longer settling wait (DR43) the floors are
       4.050, 4.055 and 4.059 GHz, where the present RTL hands band 0 over twice each.
   * - DR36
     - A row pending for one corner also lets a miss at its other corners end SIGNOFF OPEN, so a row once
       met there no longer fails CI.
     - medium
     - While a row stays pending for some corners, a project row with the same figure and limit gates it at
       the corners where it is met.
     - ``model_agreement``, the one row that was pending in part, is met at every corner (DR37) and off the
       open list, so no row is pending in part now. ``bandwidth_typical`` stays as the fault's row.
   * - DR37
     - The transistor run's baseline still moved when the step came: at ss_hot the same start without the
       step went on by -3.15 ps after the step's time, and the response carried it (24.01%).
     - high
     - The step's response is the step run less a twin run from the same start without the step, compared
       until the model's response stays within 5% of the step past its overshoot. The baseline's fitted rate
       and the transistor run's own frequency offset are printed.
     - ``model_agreement`` at every corner from the twin (README), the loop bench's ``twin_drift_ps``,
       ``baseline_rate_ps`` and ``transistor_offset_khz``, and the unit tests of the twin comparison, one
       of them on a record with a known drift that must cancel. A gate on the baseline's rate is not built:
       at ss_hot the start's slow transient moves it by 0.12 to 0.23 ps a cycle from one run to the next,
       about the 0.2 ps a cycle of this finding (``baseline_rate`` in ``signoff/pending``).
   * - DR38
     - The kit draws mismatch per instance in the order the deck expands, and the detector bench's deck
       moved the bias block when the benches were put on it, so sample 10's static error going from 3.2 to
       34.1 ps compared two different sets of devices and was read as a change of the circuit.
     - medium
     - Every deck that draws mismatch (the detector bench's sampler decks, the divider bench's deck and the
       oscillator deck that both benches' samples run) holds its blocks in ``lulsa_top``'s order, bias first.
     - ``tests/test_deck_order.py``, which builds each of those decks without ngspice and refuses two blocks
       swapped, bias moved last and a second bias block, and the detector bench's sample 10 run in the old
       and the new order (``doc/failures.rst``, detector bench).
   * - DR39
     - At ff, 1.89 V, the sampler's coupled nodes on NB = VDD/4 dip to about -0.09 V while tracking (VGS
       about 1.98 V) and to about -0.2 V while holding (a forward drain junction), and the pump's input
       pairs see about 1.98 V from gate to body.
     - medium
     - NB near VDD/3, with the skew and on-resistance checked at ss_hot, and every transistor of the loop
       deck in the device-voltage figure.
     - Not built yet: ``device_voltage`` in ``signoff/pending``.
   * - DR40
     - The settling run's XSPICE dividers had an assumed 1 ps delay and its behavioural tank drove the
       detector through a fixed 100 ohm, the same assumption as the detector characteristic, so the
       settling run and the model agreed on it by construction.
     - low
     - FB125 follows the tank by the divide chain's delay measured at the corner, and the behavioural tank's
       source resistance is read from the oscillator deck at the lock band and voltage. What stays assumed
       is stated in the README.
     - The loop bench's printed ``settling_divider_delay_ps`` and ``settling_source_ohms`` at each corner,
       the model bench's ``tank_source_ohms``, and the unit tests of the source-resistance measurement on
       known signals and on an ngspice run of a known 130 ohm source. The detector characteristic, the
       sampling instant and the model still drive the sampler through an assumed 100 ohm a side.
   * - DR41
     - The benches' log check caught error, fatal and timestep lines only, so an ignored line, an undefined
       parameter, a missing include, a wrong subcircuit node count or an aborted run could pass. The
       comments gave the varactor gates' resistor as 3.3 kohm (the kit's model gives 4.65 kohm) and the bias
       block's preset charge on the 30 pF filter. The flow's constraints named the lor flag's flops only as
       ``lor$*``.
     - low
     - The log check fails a run on each of those lines. The comments and the preset's first Jacobian take
       4.65 kohm. The constraints also match ``lor_set``.
     - ``tests/test_spice.py``, one garbled log a case taken from ngspice-45 runs, and clean logs that must
       pass. An X line's parameter that the subcircuit does not declare is dropped by ngspice without a
       word, so no log check catches it (an expected failure in the same tests). ``tests/test_flow.py`` runs
       the constraints' pattern in OpenSTA on netlists with ``lor``, with ``lor_set`` and with neither.
   * - DR42
     - At ss, 1.71 V and -40 C the divide chain divided by 48, from slow cml2cmos edges and a slow
       div2_tspc.
     - high
     - Both-phase lvt cml2cmos and 2 um pmos in div2_tspc's input stage.
     - ``chain_count`` at every corner and crossing.
   * - DR43
     - At ss_hot the handover left C1 up to 12.8 mV above VCTRL, the tank 6.9 MHz slow, beyond the 1.8 MHz
       the transistors slipped from.
     - high
     - FLL_SETTLE_CYCLES 128, 3.3 R C1.
     - ``handover_offset`` (model) and ``make handover``.
