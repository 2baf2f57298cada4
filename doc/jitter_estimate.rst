Jitter estimate
===============

ngspice has no periodic noise analysis, and its devices are silent in transient, so the random jitter of
the locked loop is an estimate. The model bench makes it at each corner, at the lock band and lock voltage
that it finds for the loop model. It measures the oscillator's sensitivity to charge on the tank, the noise
of every device at its bias with ``.noise``, and the noise of the loop's other blocks. ``model/jitter.py``
takes these through the linear loop of the loop model and integrates the output phase noise from 10 kHz to
62.5 MHz. The bench prints the result as ``jitter_ps`` (rows jitter and jitter_stretch) beside each
source's share. Every figure in this document is an estimate from the loop model applied to schematic
simulations, and none is a measurement of random jitter in a transient.

Phase noise is the one-sided density S_phi of the tank's phase in rad^2/Hz, and L(f) = S_phi / 2. The
jitter is sqrt(integral of S_phi) / (2 pi f0) with f0 = 4.000 GHz. Sources are independent and add in power.

Oscillator
----------

The oscillator's sensitivity follows 'A General Theory of Phase Noise in Electrical Oscillators': a charge
dq pushed into the tank at phase theta of the cycle moves its phase by Gamma(theta) dq / q_max. The bench
measures h = Gamma / q_max directly, in rad/C, so q_max is never needed. One transient of vco_lc on
coil_pi, its tail fed by the bias block and the tank loaded by div2_scl_a, div2_scl_b, cml_buffer and the
tracking sampler, runs at the lock band and lock voltage with 200 steps a cycle. After 12 ns of start-up
it receives 16 kicks of 20 fC, each a 4 ps triangle of current from VN to VP, 7 cycles and a sixteenth of
a cycle apart, so that the kicks fall at spread phases. A last kick of 40 fC follows at the phase of the
first. 20 fC moves the phase by at most about 0.02 rad and the amplitude by under 2%.

The rising and falling crossings of VP-VN between two kicks are fitted to a line whose period may drift
slowly, plus a term that decays by a fixed factor a cycle while the amplitude recovers. The factor is one
for the whole run, chosen for the least residual (about 0.6 a cycle). The asymptotic lines after and
before a kick differ at the kick by its time shift, and the phase of the kick is counted from the rising
crossing before it. A fifth-order Fourier series through the 16 kicks gives h over the cycle. The 40 fC
kick's sensitivity, less the series at its phase, is printed as a share of the largest |h|
(``isf_departure_pct``), and shows whether the kicks stay linear.

The devices' noise comes from ``.noise`` with the tank held by two sources at 16 points of one cycle of
the same transient, taken before the first kick. The output is half the difference of the two held
currents, the current that the devices push into the tank from VN to VP, and ngspice gives each device's
contribution and its flicker part. White noise is read at 4 GHz, and flicker at one point a decade from
4 kHz. The dividers and the output buffer load the tank with gates alone and are left out of this run. A
device whose white noise at bias point k is S_w,k and whose flicker is S_f,k(f) adds

    S_phi(f) = [ mean_k(h_k^2 S_w,k) + mean_k(h_k s_k sqrt(S_f,k(f)))^2 ] / (2 pi f)^2

where s_k is the sign of its current into the tank. The sign is constant for every device but those in
the tail's path (the tail, its mirror and the bias block), whose noise reaches the tank through the core
pair and takes the sign of VP-VN.

The kicks see the first seven cycles after each charge. A slow change of the tail current also moves the
varactor gate bias, which the 4.65 kohm feeds pull back to its mean over several nanoseconds, and this
moves the frequency well after the kicks' window. The bench therefore measures the pushing by the bias
current directly. Two transients of 30 ns at 70 steps a cycle share their start with an extra -8 uA into
the oscillator's bias input (4% of its 200 uA), and in one of them the extra current steps to +8 uA at
12 ns. Their phase
difference after the step is fitted to a frequency change P_immediate + P_slow (1 - exp(-t / tau)) a unit
of current. The flicker of every device in the tail's path is scaled by \|P(f) / P_kicks\|^2, where
P(f) = P_immediate + P_slow / (1 + j 2 pi f tau) and P_kicks = mean_k(h_k g_k) / 2 pi is the pushing that
the kicks give, with g_k the extra bias current's gain into the tank at bias point k (from a DC step in the
``.noise`` run). The bench prints the ratio at low offsets as ``tail_pushing_ratio``. The other devices'
flicker, and the baseband part of the tail's white noise, are taken through the kicks alone.

Loop sources
------------

Each of the loop's other blocks runs at its bias in one ngspice process, with ``.noise`` from 1 kHz to
1 THz at five points a decade.

The sampler tracks a tank held at its common mode, with its hold nodes on the pump's input gates. Its
differential noise at HP-HN (the switches' kT/C on the hold capacitors, and the 130 kohm bias resistors
through the coupling capacitors) is sampled once a reference cycle, so every band k x 125 MHz +- f folds
onto f. It is referred to tank phase by the held difference's slope, A |T| volts a radian, where A is the
tank's differential amplitude and T the tracking gain from VP-VN to HP-HN at 4 GHz (an ``.ac`` point).

The pump runs with its pulse on, its inputs at the hold nodes' bias of VDD/4 and its output held at the
lock voltage. Its output current noise reaches VCTRL only during the pulse, a share d = Tp / Tref of the
cycle, so the white part counts d times and the flicker d^2 times. It is referred to tank phase by the
sub-sampling gain K of the loop model.

The reference buffer's CLKB feeds its input back through 1 MH, so the operating point sits at the trip
point with every stage in its high-gain region, and the reference's 50 ohm source reaches the input
through 1 uF. Its input-referred noise, over the band in which the buffer's gain exceeds one, is sampled
at the reference's edges and divided by the bench reference's slew (VDD over 125 ps) to give the sampling
instant's time noise.

The loop filter's noise at VCTRL, with the preset open, is the sum of the contributions of its own devices
(the 10 kohm resistor above all).

Transfer to the output
----------------------

The sub-sampling detector sees the tank's own phase, so N = 1. A detector error of t seconds is 2 pi f0 t
radians of tank phase, and it reaches the output through the closed loop inside the bandwidth without a
divider's gain. With G(f) = K Z(f) Kvco / (j 2 pi f) from the loop model's linear loop at the fitted gain:

================================  =========================================
Source                            Output phase noise
================================  =========================================
oscillator                        S_osc \|1 / (1 + G)\|^2
sampler, pump, reference buffer   S_det \|G / (1 + G)\|^2
loop filter (V^2/Hz at VCTRL)     S_v (Kvco / 2 pi f)^2 \|1 / (1 + G)\|^2
================================  =========================================

The continuous-time loop stands for the sampled one, which is close below a tenth of the reference
frequency, where almost all of the integral lies.

Figures
-------

The figures below come from the model bench in the CI run of f6aa352 (schematic blocks with the extracted
div2_scl_a on the tank, loop model). Each is the estimate's jitter from 10 kHz to 62.5 MHz, in fs, of one
source alone.

==================  ======  ======  =======
Source              tt      ss_hot  ff_cold
==================  ======  ======  =======
oscillator tail     657     475     794
pump                263     311     233
loop filter         208     266     161
oscillator core     28      36      22
coil                18      23      12
reference buffer    12      16      14
sampler             6       7       5
oscillator other    6       9       4
total               739     629     844
==================  ======  ======  =======

The estimate meets the 1.5 ps row and the 1.0 ps stretch row at all three corners. The largest source is
still the flicker of the oscillator's tail mirror diode (xndiode in vco_lc, eight copies of a 4 um by
0.3 um device at 25 uA each, which the tail copies 15 times). The free-running oscillator reads -92.9,
-96.2 and -91.2 dBc/Hz at 1 MHz, and the loop's 3 to 6 MHz bandwidth leaves the tail's upconverted flicker
near and above the bandwidth in the output. On commit 202a164, with a single 25 uA diode copied 120 times,
the estimate gave 1.455, 1.144 and 1.691 ps. The oscillator's figures below come from ``signoff sim -j 1
signoff/lulsa.toml model`` at the three corners on commit efb4d9d, before the bias core was re-set. In the
CI run of f6aa352 the pushing ratio at low offsets was 2.71, 2.86 and 4.18, and the 40 fC kick departed
from the series by -0.4, +3.1 and +0.6% of the largest h.

==========================================  ======  ======  =======
Oscillator figure                           tt      ss_hot  ff_cold
==========================================  ======  ======  =======
largest h (1e11 rad/C)                      8.8     9.2     8.9
pushing at once (MHz/uA of extra bias)      +0.22   +0.06   +0.65
slow pushing (MHz/uA)                       -0.99   -0.66   -1.44
its time constant (ns)                      2.7     5.4     1.3
pushing ratio at low offsets                2.76    2.95    2.99
40 fC kick against the series (% of max h)  0.01    2.15    0.30
==========================================  ======  ======  =======

The pushing figures are a microampere of extra current into the 200 uA bias input. A pushing ratio of
2.76 to 2.99 multiplies the tail's upconverted flicker by 7.6 to 8.9 in power, which is why the tail still
dominates.
The 40 fC kick departs from the 20 fC series by at most 2.2% of the largest h, so the kicks stay linear.

The run on commit 202a164 checked the scale of h against the tank alone. With q_max = A / (omega0^2 L) for
the 1.6 nH coil and the 1.32 V amplitude at tt, the largest h put the peak of Gamma near 1.1, as for a tank
close to sinusoidal. The peak lay about 0.5 rad before the rising crossing of VP-VN rather than on it. The
coil's loss alone gave -127.8 dBc/Hz at 1 MHz at tt, within 1 dB of Leeson's -128.6 dBc/Hz for a
noiseless tank of Q = 11 at the same amplitude, and the white noise of every device together gave
-118.0 dBc/Hz there.

The jitter part of one model bench run took 89, 93 and 97 CPU seconds at tt, ss_hot and ff_cold in the CI
run of f6aa352 (``jitter_cpu_s``, on a machine shared with other runs; 52 s at tt in a ``signoff sim`` run
on a quieter machine).

.. image:: phase_noise.png

``doc/phase_noise.png`` shows L(f) at the output by source at tt, with the free-running oscillator's, from
the model bench's ``phase_noise.json`` in the CI run of 545e327, on the re-set filter and with every block
fed from ``bias`` (estimate, loop model on schematic spectra). The tables above come from the earlier runs
that they name.

The estimate leaves out the dividers' and the output buffer's loading noise on the tank, the helper pump,
the supply and the reference source itself. The tail's baseband thermal noise is taken through the kicks
alone, and the flicker of the oscillator's other devices is not scaled by the pushing.

Running it
----------

``make model`` runs the model bench at one corner, and its run folder holds ``jitter_inputs.json`` (every
measured input) and ``phase_noise.json`` (the output densities by source). ``make phase-noise-plot`` draws
``doc/phase_noise.png`` from the tt run's ``phase_noise.json``.
