Loop model
==========

The loop model in ``model/`` gives the rows that no transistor run can reach in CI time: cold start, relock,
closed-loop bandwidth and peaking, and the area estimate. It takes one corner's block measurements as a
``model.corner.Corner`` and the sequence's windows, waits and counts from ``rtl/lulsa_pkg.sv``. Every figure
that it prints is a model figure. Its linear loop also carries the random jitter estimate (``model/jitter.py``),
which is described in the document Jitter estimate.

Linear loop
-----------

The sub-sampling detector has no divider, so N = 1. Its gain comes from the slope of the measured
characteristic at the lock point, the zero crossing with negative slope nearest zero phase error. The
characteristic gives charge per reference cycle, so

.. math::

   K = \frac{-\,dQ/dt_e}{T_{ref}\; 2\pi f_0}\quad \mathrm{A/rad}, \qquad
   Z(s) = \frac{1 + s R C_1}{s (C_1 + C_2)\,(1 + s R C_1 C_2 / (C_1 + C_2))}, \qquad
   L(s) = \frac{K\, Z(s)\, 2\pi |K_v|}{N s}

with f0 = 4.000 GHz and Kv taken from the tuning table at the lock voltage of the band that the search
chooses: the highest band whose frequency at VSEARCH exceeds the target by no more than one count of the
window (1/128), as in the logic. The crossover solves \|L\| = 1, the phase margin is 180 degrees plus the phase of L there, and the
bandwidth and peaking come from H = L / (1 + L). Damping and natural frequency use the second-order
relations of 'A Monolithic 0.18 um 4GHz CMOS Frequency Synthesizer', section 3, with the filter's large
capacitor named C1:

.. math::

   \omega_n = \sqrt{\frac{K\, 2\pi |K_v|}{N (C_1 + C_2)}}, \qquad \zeta = \frac{R C_1 \omega_n}{2}

``charge_pump_linear`` runs the same equations with K = Icp / 2 pi and a divider. The published example of
that section (160 MHz/V, 1 mA, N = 1036, 87 pF, 4.2 kohm and 1450 pF) gives a damping of 0.965 and a
natural frequency of 50.4 kHz, which ``tests/test_model_linear.py`` checks.

C2 in these equations is the filter's own capacitor plus the rest of the capacitance on VCTRL
(``vctrl_capacitance_f``): the varactors with the tank running, read by the model bench from a slow ramp of
VCTRL at the lock band and voltage, and the pumps' outputs and wire, read from their admittance near the
loop band. The varactors add 1.29 to 1.33 pF to the filter's 1.2 pF at the lock point, so they are not a
small correction. The linear figures are printed beside the rows (``linear_bandwidth_mhz`` and
``linear_peaking_db``), and ``centred_gain`` gives the scale of the fitted gain that leaves equal margins at
both ends of the gain window.

Discrete-time loop
------------------

``simulate`` steps the loop one reference cycle at a time, from one sampling instant (the reference's
falling edge) to the next. The state is VCTRL, the voltage on C1, the band, the tank's cycle count since
reset and the PFD's two flip-flops.

In each cycle the sub-sampling pump delivers the charge that the characteristic gives at the present phase
error, as a constant current over the pulse width from the sampling instant. The helper's tri-state PFD
compares the reference's rising edge, half a reference period before the next sampling instant, with the
rising edges of FB125, which fall where the tank's cycle count passes a multiple of 32, delayed by the
chain. UP lowers VCTRL. FLL_EN is a CLK_REF2 register, so it rises just after a reference edge, and the
PFD misses that edge and every FB125 edge before it. The helper pump's current follows VCTRL on the corner's
curve (``helper_curve``), the UP and DN currents that the model bench sweeps from rail to rail, so a long first
pulse stops VCTRL short of the supply. The current is held over pieces of at most 0.25 ns of a pulse, at its
value for VCTRL at the piece's start. A corner without the curve (the synthetic ones) takes
``helper_current_a`` at every level. Within each interval of constant current the filter is solved exactly.
The charge sum m and the difference d = VCTRL - V(C1) obey

.. math::

   m(t) = m_0 + \frac{I t}{C_1 + C_2}, \qquad
   d(t) = d_\infty + (d_0 - d_\infty)\, e^{-t/\tau_p}, \qquad
   d_\infty = \frac{I R C_1}{C_1 + C_2}, \qquad \tau_p = \frac{R C_1 C_2}{C_1 + C_2}

with VCTRL = m + d C1 / (C1 + C2), C2 again including the capacitance on VCTRL. The tank's cycles over the interval are its length times the tuning
table's frequency at the interval's mean VCTRL, which is exact to first order in the change of Kv. The phase
error is the time from the sampling instant to the nearest rising crossing of the tank, positive when the
tank is late, and it wraps over one VCO period. PRESET pulls VCTRL and C1's node to VSEARCH with the
corner's preset time constant. While both pumps are off, VCTRL holds on C1, less the corner's leakage.

The tuning table is linear between its points and flat beyond them. The two-edge count of CLK_FB2 in a
window is the number of FB125 rising edges in it, which reads 128 at 4.000 GHz over 64 CLK_REF2 cycles.

The sampler's coupling capacitors carry part of each held value into the next cycle. The model keeps that
memory as a charge added to the characteristic's: each reference cycle keeps ``memory_decay`` of it and
adds ``memory_share`` of the change of the characteristic's charge since the cycle before, with the
opposite sign. Without a reference edge the memory decays by the same factor for each reference period.
The model bench fits both to the characteristic sweep, whose dense points run up to the lock point and
down from 10 ps (a decay of about 0.91 a cycle and a share of 0.10 to 0.13 at the three corners), and
takes the memory off every point of the characteristic that the model uses.

The bandwidth and peaking rows come from the discrete loop's response to a 0.1 ps step taken relative to
the settled error, which includes the sampling, the pulse's delay and the memory. Each row is the worst
over five cases: the fitted gain and 0.73 and 1.37 times it, and the loop locked at each end of the
calibration's lock window (the band that the search keeps, moved to meet 4.000 GHz there, with the Kv, the
tank's amplitude and the capacitance on VCTRL that the model bench measures at that voltage). The
bandwidth is the one with the least margin inside 3 to 6 MHz and the peaking the largest, and the model
bench prints every case's figures.

``step_response`` starts from lock and delays every reference edge from the step on by the step, so its
first phase error lies one step below the lock point. ``pull_in`` starts the sub-sampling path from the
lock voltage with a given phase error, as the loop bench's transistor run does.

Sequence
--------

The model follows the sequencer's states. Every count below is a package constant, in CLK_REF2 cycles of
two reference periods. Four latencies of the logic are not in the package and are held in
``model/sequence.py``. The next window starts 7 cycles after a window closes, the first search window 3
cycles after PRESET_CYCLES, each later bit's window 2 cycles after BIT_WAIT_CYCLES (on top of the 7), and
SS_EN rises 8 cycles after the first returning reference edge. Each is the latest case that the logic bench
measures in the RTL, rounded up to a whole cycle, and the logic bench fails when they differ (the control
logic's own description, Latencies).

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - State
     - As modelled
   * - Start-up
     - STARTUP_CYCLES with EN high, band 0, VCTRL at its reset value and no pump.
   * - Search
     - PRESET rises with the top bit set. After PRESET_CYCLES + 3 the first window of WINDOW_CYCLES counts,
       and the bit is dropped if the count exceeds COUNT_TARGET. Each lower bit is then set, waits
       BIT_WAIT_CYCLES + 2 and is counted the same way. A search that ends on the lowest or highest band counts
       once more.
   * - FLL
     - PRESET low and FLL_EN high. Windows run back to back until one is within LOCK_TOLERANCE of
       COUNT_TARGET, and FLL_SETTLE_CYCLES follow. After FLL_WINDOWS_MAX windows without one, the
       neighbouring band in the direction of the last error is preset for PRESET_CYCLES and tried, then
       the other neighbour, and calibration fails after those.
   * - Track
     - FLL_EN falls and SS_EN rises in the same cycle. Short windows run until LOCK_WINDOWS in a row are
       within LOCK_TOLERANCE.
   * - Locked
     - Long windows of LONG_WINDOW_CYCLES against LONG_COUNT_TARGET.
   * - Back to the FLL
     - ERROR_WINDOWS windows in a row off by RELOCK_ERROR (short) or LONG_ERROR (long) or more, or
       FLL_WINDOWS_MAX short windows without lock.
   * - Dropout
     - No reference edge, SS_EN and FLL_EN low, the band kept.
   * - Hold and relock
     - SS_EN rises 8 cycles after the return. The first short window opens RELOCK_WAIT_CYCLES later, and
       the windows then run as in Track.

Cold start is timed from reset. Nothing before the helper sets the divide chain's phase against the
reference, so the helper is started 32 times after the search, with the tank moved on by 0 to 31 whole
cycles, which puts FB125's edge at every 250 ps step of the reference period. The phase left at the handover
depends on delays in the reference buffer and the sampler that the model does not hold, so from each
handover the model sweeps it over one VCO period (15 even points and points 0.25, 1 and 4 ps either side of
half a period). The cold start is the longest of these runs. Relock is timed from
the first returning reference edge, with the returning reference delayed against the old edge grid by 16
even points over one VCO period (the point at exactly half a period replaced by the same six points near
it), and the longest is reported. In both, the phase error is held once it stays within 10 ps to the end
of a run that goes on at least 2 us longer, and a relock run lasts at least 5 us past the return. A run
that is not held within 40 us reads as infinite.

The sweep is needed because a noiseless loop that holds VCTRL sees an in-phase return, and the
characteristic's second zero crossing at half a period holds a noiseless loop for as long as it starts
there.

The helper's first pulses, from its start against the reference, leave charge on C1 that flows back through R
while the PFD holds VCTRL at the frequency. At the handover C1 still lies some mV from VCTRL, and once FLL_EN
has fallen VCTRL settles onto it within a few tens of ns. The tank's offset that this leaves is read from the
level at which the two share their charge, (C1 V(C1) + C2 VCTRL) / (C1 + C2), on the tuning table. For each
of the helper's starts the model keeps VCTRL, C1 and that offset at the handover, and the model bench prints
the start that leaves the tank furthest from 4.000 GHz (``handover_offset_mhz``, its magnitude
``handover_error_mhz``, and ``handover_vctrl_v``, ``handover_c1_v`` and ``handover_gap_mv``), with the least
and most offset over the starts.

``release`` starts the sub-sampling path from a given VCTRL, C1, band and phase error, after 32 reference
cycles with both pumps off and the sampler running, so that the sampler's memory holds the tank's drift. It
is the model's side of the handover bench (``make handover``), which releases the whole transistor deck from
a held state, and ``slips`` counts the reference cycles in which the phase error wraps by more than half a
period, a tank cycle gained or lost.

Area
----

``area_mm2`` reads the kit devices of the SPICE netlists, flattens the top cells and multiplies each kind's
drawn area by a layout factor. The coil is added as given.

.. list-table::
   :header-rows: 1
   :widths: 20 40 15

   * - Kind
     - Drawn area
     - Factor
   * - MOS
     - m x (w / nf) x (nf l + (nf + 1) 0.5 um), a contacted strip beside every finger
     - 4.0
   * - MIM
     - m x w x l
     - 1.3
   * - res_high_po
     - m x w x l
     - 3.0

The command line takes 0.04 mm2 for a 1.6 nH differential coil of about 200 um across until one is drawn.
On the netlists in ``circuits/`` the estimate is 0.174 mm2: 0.094 mm2 of transistors, 0.038 mm2 of MIM
(24,000 um2 of it drawn in the loop filter), 0.002 mm2 of resistors and the coil.

Running it
----------

``python3 -m model CORNER.json`` prints the figures at one corner. ``tests/cases/model_synthetic.py``
writes two synthetic corners from the first loop's figures (R 10 kohm, C1 30 pF, C2 0.8 pF, Kv about
-342 MHz/V at the lock point, eight bands 65 MHz apart, a detector slope of 0.21 fC/ps, helper pump
150 uA, chain delay 0.5 ns, VSEARCH 0.85 V, preset time constant 50 ns). Their characteristic is
-Qsat tanh(slope x / Qsat) with x = sin(2 pi e / T) T / 2 pi, with Qsat = 10 fC (the pump's full 2.5 uA
over 4 ns) in ``synthetic_tt`` and 1.05 fC (saturated beyond about 5 ps) in ``synthetic_narrow``. Neither
is a measurement. In the model a start 55 ps late moves VCTRL over the first reference cycle by -4.1 mV on
``synthetic_tt`` and -0.63 mV on ``synthetic_narrow``, against -1.9 mV in the first transistor loop at tt
(``first_correction_mv`` of the loop bench), so the pump's charge at 55 ps lies between the two.

Figures of ``python3 -m model`` on the synthetic corners (model, not schematic, on af33159):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - synthetic_tt
     - synthetic_narrow
   * - bandwidth at 0.73, 1.0 and 1.37 of the fitted gain, linear (MHz)
     - 3.45, 4.73, 6.61
     - 3.42, 4.68, 6.53
   * - peaking at the same gains, linear (dB)
     - 1.19, 0.94, 0.75
     - 1.20, 0.95, 0.75
   * - bandwidth at the same gains, discrete (MHz)
     - 3.59, 5.02, 7.19
     - 3.58, 5.00, 7.16
   * - peaking at the same gains, discrete (dB)
     - 1.22, 0.98, 0.78
     - 1.23, 0.98, 0.78
   * - bandwidth locked at 0.58 and 0.94 V, the lock window's ends, discrete (MHz)
     - 4.24, 5.43
     - 4.22, 5.41
   * - phase margin at the fitted gain (degrees)
     - 71.7
     - 71.7
   * - gain that centres the window
     - 0.898
     - 0.908
   * - VCTRL at the first search window (V)
     - 0.8495
     - 0.8495
   * - handover (us)
     - 7.792
     - 7.792
   * - cold start (us)
     - 8.352
     - 9.056
   * - relock after 2 us (us)
     - 0.672
     - 1.376
   * - linear range (ps)
     - -32.1 to 32.1
     - -4.55 to 4.55

With the first loop's gain the top of the window reaches 6.61 MHz, above the 6 MHz limit. Centred, the
linear figures of ``synthetic_tt`` span 3.12 to 5.88 MHz, while the discrete loop at the same gains spans
3.23 to 6.35 MHz. The window of 0.73 to 1.37 spans a bandwidth ratio of about 1.9 in the linear form and
2.0 in the discrete one, against the limits' ratio of 2.

On this machine one call on the synthetic corners took 8.7 to 10.2 s of CPU for ``cold_start`` (32 starts of
the helper), 0.53 s for ``relock`` and 2.1 to 2.8 s for ``bandwidth_and_peaking`` with its discrete
responses.

With VSEARCH at 0.85 V, a start from 0 V and a 50 ns preset time constant, VCTRL sits 0.54 mV below
VSEARCH when the first search window opens 23 cycles after PRESET (0.2 MHz at -342 MHz/V, under a hundredth
of a count; test_model_sequence, synthetic corner).
