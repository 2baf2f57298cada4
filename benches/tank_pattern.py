"""Reference-rate phase pattern on the tank's rising crossings, from the sampler's and pump's load alone.

The oscillator runs on its coil with every load that the loop hangs on the tank, and the reference drives
the sampler, pulser and pump through its 50 ohm source. A bench source holds VCTRL at the lock voltage,
with the loop filter still attached. That source is a measurement stimulus and no part of the IP: it
absorbs the pump's current, so whatever 125 MHz pattern is left on the tank comes from a load that changes
over the reference cycle.
"""

import math
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bias_block  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

TARGET_HZ = 4.0e9
REFERENCE_HZ = 125e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
REFERENCE_EDGE = 125e-12
REFERENCE_DELAY = 1e-9
TANK_COMMON_SHARE = 0.52

FIRST_BAND = 4
FIRST_VCTRL = 0.85
SECOND_VCTRL = 0.95
VCTRL_LOW = 0.45
VCTRL_HIGH = 1.25
TUNE_RUN = 24e-9
TUNE_SETTLED = 8e-9
TUNE_RUNS = 12
TUNE_TOLERANCE_HZ = 2e6

SETTLE_SECONDS = 40e-9
PATTERN_CYCLES = 8
STEP_SECONDS = 4e-12

VECTORS = ["v(vp)", "v(vn)", "v(vctrl)", "v(clk)"]


def bench_circuit(band, vctrl, delay=REFERENCE_DELAY):
    supply = spice.vdd()
    bits = "\n".join(f"vb{bit} b{bit} 0 {supply if band >> bit & 1 else 0}" for bit in range(3))
    common = TANK_COMMON_SHARE * supply
    circuit = f"""
vsupply vdd 0 {supply}
ven en 0 {supply}
vpreset preset 0 0
vss_en ss_en 0 {supply}
{bits}

* reference from a 50 ohm source with real edges, and the pad
vsource source 0 pulse(0 {supply} {delay:.6e} {REFERENCE_EDGE} {REFERENCE_EDGE} {REFERENCE_PERIOD / 2 - REFERENCE_EDGE:.6e} {REFERENCE_PERIOD:.6e})
rsource source ref 50
cpad ref 0 10f

* reference and sub-sampling path as lulsa_top connects them
xref ref clk clkb vdd 0 ref_buffer
xref2 clk clk_ref2 vdd 0 div2_tspc
xsspd vp vn clk clkb hp hn vdd 0 sspd
xpulser clk ss_en pulse pulseb vdd 0 pulser
xgm hp hn pulse pulseb ibias_gm vctrl vdd 0 gm_pump
xfilter vctrl preset vsearch vdd 0 loop_filter

* measurement stimulus, not part of the IP: holds VCTRL at the lock voltage and takes the pump's current
vhold vctrl 0 {vctrl:.6g}

* oscillator and its loads
xvco vp vn vctrl b0 b1 b2 en ibias_vco vdd 0 vco_lc
xcoil vp vn 0 coil_pi
xbuffer vp vn outp outn ibias_buf vdd 0 cml_buffer
cloadp outp 0 100f
cloadn outn 0 100f
xdiva vp vn div2p div2n ibias_diva vdd 0 div2_scl_a
xdivb div2p div2n div4p div4n ibias_divb vdd 0 div2_scl_b
xlevel div4p div4n div4 vdd 0 cml2cmos
xdiv8 div4 div8 vdd 0 div2_tspc

* wire loads as in lulsa_top
cw_vp vp 0 15f
cw_vn vn 0 15f
cw_clk clk 0 8f
cw_clkb clkb 0 4f
cw_hp hp 0 2f
cw_hn hn 0 2f
cw_pulse pulse 0 3f
cw_pulseb pulseb 0 3f
cw_vctrl vctrl 0 20f
cw_div2p div2p 0 4f
cw_div2n div2n 0 4f
cw_div4p div4p 0 3f
cw_div4n div4n 0 3f
cw_div4 div4 0 3f
cw_div8 div8 0 2f

* a 20 mV imbalance starts the tank, and the scl dividers start unbalanced because the run is noiseless
.ic v(vp)={common + 0.01:.4f} v(vn)={common - 0.01:.4f} v(div2p)=1.45 v(div2n)=1.25 v(div4p)=1.7 v(div4n)=1.5
"""
    bias = bias_block.lines(circuit, "en")
    return f"{circuit}\n* bias, the helper pump's output on a copy of its input\n{bias}\n"


def simulate(name, band, vctrl, stop, delay=REFERENCE_DELAY):
    analysis = f"tran {STEP_SECONDS:.6g} {stop:.6g} 0 {STEP_SECONDS:.6g}"
    return spice.run(name, bench_circuit(band, vctrl, delay), analysis, VECTORS, options="method=trap")


def tank_frequency(data, start):
    rising = measure.crossings(data["scale"], data["v(vp)"] - data["v(vn)"], 0.0, "rise")
    rising = rising[rising >= start]
    if rising.size < 20:
        raise spice.SimulationError(f"the oscillator made {rising.size} cycles after {start * 1e9:.0f} ns")
    return (rising.size - 1) / (rising[-1] - rising[0])


def lock_point():
    """Band and VCTRL that put the loaded tank at 4.000 GHz, by the secant method within a band."""
    band = FIRST_BAND
    visited = set()
    runs = 0

    def frequency_at(vctrl):
        nonlocal runs
        runs += 1
        data = simulate(f"tune_b{band}_{vctrl * 1e3:.1f}mv", band, vctrl, TUNE_RUN)
        return tank_frequency(data, TUNE_RUN - TUNE_SETTLED)

    while True:
        visited.add(band)
        points = [(vctrl, frequency_at(vctrl)) for vctrl in (FIRST_VCTRL, SECOND_VCTRL)]
        while True:
            (v0, f0), (v1, f1) = points[-2:]
            slope = (f1 - f0) / (v1 - v0)
            if slope >= 0:
                raise spice.SimulationError(f"band {band} tunes the wrong way ({slope / 1e6:.1f} MHz/V)")
            if abs(f1 - TARGET_HZ) < TUNE_TOLERANCE_HZ:
                return band, v1, slope, f1
            guess = round(v1 + (TARGET_HZ - f1) / slope, 4)
            if not VCTRL_LOW <= guess <= VCTRL_HIGH:
                break
            if runs >= TUNE_RUNS:
                raise spice.SimulationError(f"band {band} is still {(f1 - TARGET_HZ) / 1e6:.1f} MHz off "
                                            f"after {runs} tuning runs")
            points.append((guess, frequency_at(guess)))
        band += 1 if guess < VCTRL_LOW else -1
        if band in visited or not 0 <= band <= 7 or runs + 2 > TUNE_RUNS:
            raise spice.SimulationError("no band reaches 4.000 GHz inside the control range")


def reference_pattern(edges, reference_hz=REFERENCE_HZ):
    """Amplitude in seconds of the reference-rate component of the edge times, and the carrier frequency.

    The edges are fitted by least squares to a quadratic in the edge count (carrier, and a slow drift)
    plus a sine and a cosine at reference_hz.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 16:
        raise ValueError("the pattern needs at least 16 edges")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must be finite and increasing")
    count = np.arange(edges.size, dtype=float)
    span = edges[-1] - edges[0]
    if span * reference_hz < 2:
        raise ValueError("the edges cover fewer than two reference periods")
    angle = 2 * np.pi * reference_hz * edges
    scaled = count / count[-1]
    basis = np.column_stack([np.ones_like(count), scaled, scaled ** 2, np.cos(angle), np.sin(angle)])
    solution, *_ = np.linalg.lstsq(basis, edges, rcond=None)
    carrier = count[-1] / solution[1]
    return float(math.hypot(solution[3], solution[4])), float(carrier)


def folded_pp(edges, reference_hz=REFERENCE_HZ, bins=32):
    """Peak-to-peak of the detrended edge times averaged over the reference phase, in seconds."""
    edges = np.asarray(edges, dtype=float)
    count = np.arange(edges.size, dtype=float)
    trend = np.polyval(np.polyfit(count, edges, 2), count)
    residual = edges - trend
    phase = np.mod(edges * reference_hz, 1.0)
    index = np.minimum((phase * bins).astype(int), bins - 1)
    means = [residual[index == b].mean() for b in range(bins) if np.any(index == b)]
    return float(max(means) - min(means))


def spur_dbc(amplitude_s, carrier_hz):
    """Sideband of a phase modulation of peak amplitude_s seconds on carrier_hz, as 20 log10(beta/2)."""
    amplitude_s = float(amplitude_s)
    carrier_hz = float(carrier_hz)
    if not (math.isfinite(amplitude_s) and math.isfinite(carrier_hz)) or amplitude_s <= 0 or carrier_hz <= 0:
        raise ValueError("amplitude and carrier must be positive numbers")
    beta = 2 * math.pi * carrier_hz * amplitude_s
    return 20 * math.log10(beta / 2)


def pattern_run(name, band, vctrl, delay):
    """Rising tank crossings in the pattern window, and the sampling instants (the gate's falling VDD/2
    crossings) with their phase errors."""
    stop = SETTLE_SECONDS + PATTERN_CYCLES * REFERENCE_PERIOD
    data = simulate(name, band, vctrl, stop, delay)
    time = data["scale"]
    start = stop - PATTERN_CYCLES * REFERENCE_PERIOD
    difference = data["v(vp)"] - data["v(vn)"]
    rising = measure.crossings(time, difference, 0.0, "rise")
    rising = rising[(rising >= start) & (rising <= time[-1])]
    instants = measure.crossings(time, data["v(clk)"], spice.vdd() / 2, "fall")
    instants = instants[(instants >= start) & (instants <= time[-1] - 1e-9)]
    return rising, instants, measure.phase_errors(instants, time, difference)


def aligned_delay(instants, errors, offset_hz, delay=REFERENCE_DELAY, carrier=TARGET_HZ):
    """Reference delay that puts the middle sampling instant on a rising tank crossing once the tank's
    frequency is moved by -offset_hz from the start of the run, modulo one carrier period."""
    middle = len(instants) // 2
    shift = errors[middle] + instants[middle] * offset_hz / carrier
    return delay + float(np.mod(shift, 1 / carrier))


def main():
    band, vctrl, kv, _ = lock_point()
    print(f"band = {band}")
    print(f"kv_mhz_per_v = {kv / 1e6:.1f}")

    # a first pattern run corrects the frequency over the pattern window itself and places the reference
    # so that the sampler holds near the tank's rising crossing, as in lock
    rising, instants, errors = pattern_run("pattern_first", band, vctrl, REFERENCE_DELAY)
    _, carrier = reference_pattern(rising)
    offset = carrier - TARGET_HZ
    delay = aligned_delay(instants, errors, offset)
    vctrl = round(vctrl - offset / kv, 5)
    print(f"vctrl_lock_v = {vctrl:.4f}")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    rising, instants, errors = pattern_run("pattern", band, vctrl, delay)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    amplitude, carrier = reference_pattern(rising)
    print(f"tank_mhz_offset = {(carrier - TARGET_HZ) / 1e6:.3f}")
    print(f"sampling_error_ps = {measure.largest_magnitude(errors) * 1e12:.2f}")
    print(f"pattern_pp_ps = {folded_pp(rising) * 1e12:.3f}")
    print(f"pattern_fundamental_ps = {amplitude * 1e12:.4f}")
    print(f"spur_dbc = {spur_dbc(amplitude, carrier):.2f}")
    print(f"pattern_run_cpu_s = {(after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime):.1f}")
    print(f"bench_cpu_s = {spice.children_cpu_s():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"tank pattern bench failed: {error}", file=sys.stderr)
        sys.exit(2)
