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
     - The loop bench starts the transistor loop about 55 ps late and prints ``first_correction_mv``, the
       move of VCTRL over the first active reference cycle, which is negative at every corner, and the
       phase error to the rising crossing. The pump-charge sign at 10 ps early and
       late is part of the detector bench, which is not built yet.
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
     - ``circuits/loop_filter.spice`` has C1 = 30 pF. The gain sweep in the model and the bandwidth and
       peaking rows belong to the model, which is not built yet.
   * - DR4
     - A pulse width made of gate delays scales by 0.77 at ff_cold and 1.3 at ss_hot, which alone takes
       peaking to 2.3 dB and bandwidth to 5.7 MHz.
     - high
     - The pulse spans the hold half-cycle of the reference, so Tp is referred to the reference period.
     - The loop bench prints ``pulse_width_ns`` from a short pulser run at each corner. The crossings are
       listed as not run yet.
   * - DR5
     - Lock is reported only after two 64-cycle windows (2.05 us), so the 2 us fallback always hands the
       loop back to the FLL, which pulls the VCO by up to 16 cycles and takes 3.5 to 4.2 us to relock.
     - high
     - The sub-sampling path stays on after the reference returns. The first window opens 0.5 us later, and
       the FLL is used only when a valid window is off by 3 or more, never on a timeout.
     - Logic bench dropout cases and the model's relock run, both not built yet.
   * - DR6
     - In lock CLK_REF2 and CLK_FB2 run at one frequency with a fixed phase, so CLK_REF2 sampled by CLK_FB2
       never changes and loss of reference is asserted 64 ns into every lock.
     - high
     - ref_monitor watches a bit that toggles every second CLK_REF2 cycle through a two-flop synchroniser.
     - Logic bench case with the phase of CLK_REF2 swept at equal frequency, not built yet.
   * - DR7
     - The sequencer, lock detector and count window all run on CLK_REF2, which stops with the reference.
       HOLD is never entered, and a 2.048 us dropout wraps the counter to exactly 128.
     - high
     - Loss of reference acts in the CLK_FB2 domain, drops SS_EN directly and voids the open window. The
       div2_tspc stage that makes CLK_REF2 keeps its state through the stop.
     - The div2_tspc stop test at 110 C, run once outside CI in scratch decks and recorded in
       ``doc/failures.rst``; it is not a bench of the sign-off yet. The logic bench dropout cases are not built yet.
   * - DR8
     - Both edges of CLK_FB2 counted in one window always give an even count, so the resolution is 1.6%,
       not 0.8%, and a band at 4.045 GHz is kept about a quarter of the time.
     - medium
     - One counter on each edge, each with its own window synchroniser. The vco bench prints the room below
       and above VSEARCH at each corner.
     - ``room_below_mhz`` and ``room_above_mhz`` of the vco bench at each corner. The logic bench counts at
       4.045 and 4.001 GHz are not built yet.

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
     - Not built yet. The rule stands in the description of the logic in ``signoff/pending``, with a logic
       bench case of a VCO returning 20 and 60 MHz off.
   * - DR10
     - A band chosen at -40 C with lock near 0.45 V needs about 0.30 V at 110 C, because the varactor's
       curve moves by about 0.15 V. That is outside the pump's compliance, and every row calibrates afresh
       at its own temperature, so none of them shows it.
     - high
     - Still open. The case holds on the schematic at the tt process (vco bench with ``--at temp=-40,110``).
       Calibrated cold, the search keeps band 4 with lock near 0.97 V, and at 110 C the same band locks near
       0.63 V, which is inside the range. Calibrated hot, it keeps band 6 with lock near 1.07 V, and at -40 C
       that band is still at 4.022 GHz with VCTRL at 1.3 V, so 4.000 GHz is out of reach. The drift is about
       120 MHz over the range. A VSEARCH near the middle of the control range with a nearest-band rule, or
       a wider varactor range, would give room on both sides.
     - Listed in ``signoff/pending`` as ``temperature_drift``.
   * - DR11
     - A dropout during FLL acquisition leaves FLL_EN high while CLK_REF2 is stopped. The PFD sees only
       feedback edges and drives VCTRL to the rail, and on return the sequencer goes through HOLD to the
       sub-sampling path with the VCO far off.
     - high
     - Loss of reference also drops FLL_EN directly. A dropout before the first lock restarts the band
       search, one during a later FLL run restarts the FLL, and only the locked state goes through HOLD.
     - Not built yet. The rule stands in the description of the logic in ``signoff/pending``.
   * - DR12
     - A 2.000 us dropout is exactly 250 reference cycles, so a noiseless model that holds VCTRL sees the
       reference return in phase and reads a relock time of about zero even with a broken relock path.
     - high
     - The relock run sweeps the returning reference's phase over one VCO period, with points near half a
       period, and reports the longest time from the first returning edge.
     - Not built yet. The rule stands in the description of the model in ``signoff/pending``.
