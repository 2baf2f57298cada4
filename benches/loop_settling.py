"""The loop's settling run: the transistor detector path of lulsa_top with a behavioural oscillator and dividers
fitted at the corner."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import bias_block  # noqa: E402
import detector  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

TARGET_HZ = 4.0e9
REFERENCE_PERIOD = 8e-9
REFERENCE_EDGE = 125e-12
REFERENCE_DELAY = 1e-9
HANDOVER_CYCLES = 5
HANDOVER = REFERENCE_DELAY + HANDOVER_CYCLES * REFERENCE_PERIOD
START_ERROR_AIM = 55e-12
RATIO = 32
FIT_ORDER = 4
OSDI = spice.ROOT / "build/behavioural/vco_behavioural.osdi"

# pull-in from 55 ps takes 30 to 90 cycles on transistors, and the lock rows read the 20 cycles after it
SETTLE_CYCLES = 90
HELD_CYCLES = 20

# the oscillator is ideal and needs no 50 points a cycle. at tt a 10 ps limit took a quarter fewer time points
# than 5 ps and moved no phase error by more than 0.03 ps
SETTLING_STEP = 10e-12
DECK_OPTIONS = "method=trap reltol=1e-4"

# XSPICE bridges on the divide chain: the tank's edge reaches the counter ADC_DELAY after its zero crossing,
# and FB125 crosses VDD/2 half its ramp after the counter's edge
ADC_DELAY = 1e-12
DAC_RAMP = 30e-12

# loads of the divider and output buffer, measured with the tank's drive
LOAD_STEP = 2e-12
LOAD_SETTLE = 6e-9
LOAD_CYCLES = 16

VECTORS = ["v(vp)", "v(vn)", "v(clk)", "v(vctrl)", "v(xfilter.vc)", "v(fb125)"]


def reference_source(supply, delay, stop, step_time=None, step_s=0.0):
    """The reference as a PWL source: 125 MHz with 125 ps edges, every cycle from step_time on delayed by step_s."""
    points = [(0.0, 0.0)]
    start = delay
    while start < stop:
        if step_time is not None and start >= step_time - 1e-15:
            start += step_s
            step_time = None
        points += [(start, 0.0), (start + REFERENCE_EDGE, supply), (start + REFERENCE_PERIOD / 2, supply),
                   (start + REFERENCE_PERIOD / 2 + REFERENCE_EDGE, 0.0)]
        start += REFERENCE_PERIOD
    pairs = [f"{time:.9e} {level:.4f}" for time, level in points]
    lines = [" ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)]
    return "vsource source 0 pwl(" + "\n+ ".join(lines) + ")"


def errors_at_edges(result, skew, prefix=""):
    """Sampling instants (the clock's falling VDD/2 crossing plus skew) inside the record, and the tank's phase
    error at each."""
    time_axis = result["scale"]
    instants = measure.crossings(time_axis, result[f"v({prefix}clk)"], spice.vdd() / 2, edge="fall") + skew
    instants = instants[(instants > time_axis[0] + 1e-9) & (instants < time_axis[-1] - 1e-9)]
    differential = result[f"v({prefix}vp)"] - result[f"v({prefix}vn)"]
    return instants, measure.phase_errors(instants, time_axis, differential)


def placed_delay(instants, errors, handover, aim, delay=REFERENCE_DELAY, carrier=TARGET_HZ):
    """Reference delay that puts the error of the first instant after the handover at aim, from a run whose
    reference started at delay. The tank must keep its phase over the run."""
    instants = np.asarray(instants, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if instants.size == 0 or instants.shape != errors.shape:
        raise ValueError("no sampling instant to place the reference from")
    first = errors[np.argmin(np.abs(instants - (handover + REFERENCE_PERIOD / 2)))]
    return delay + float(np.mod(first - aim, 1 / carrier))


def count_errors(instants, tank_rises, divider_rises, stop, ratio=RATIO):
    """Reference cycles in which the tank does not rise exactly ratio times or the divide chain's output does not
    rise exactly once; stop is the end of the record.

    The cycles run from one sampling instant to the next. The tank's windows are moved half a tank period
    later, away from its rising crossings in lock, and the divider's to half a reference period from its
    mean edge, so that an edge near a window's end cannot be counted twice.
    """
    instants = np.asarray(instants, dtype=float)
    tank_rises = np.asarray(tank_rises, dtype=float)
    divider_rises = np.asarray(divider_rises, dtype=float)
    for name, values in (("instants", instants), ("tank crossings", tank_rises), ("divider edges", divider_rises)):
        if values.ndim != 1 or values.size < 2:
            raise ValueError(f"{name} must hold at least two times")
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{name} hold NaN or inf")
        if np.any(np.diff(values) <= 0):
            raise ValueError(f"{name} are not rising in time")
    period = float(np.median(np.diff(instants)))
    if not 0.5 * REFERENCE_PERIOD < period < 1.5 * REFERENCE_PERIOD:
        raise ValueError(f"the instants are {period * 1e9:.2f} ns apart, not a reference period")

    inside = (divider_rises > instants[0]) & (divider_rises < instants[-1])
    if not np.any(inside):
        raise ValueError("the divider does not rise between the first and last instant")
    angles = 2 * np.pi * (divider_rises[inside] - instants[0]) / period
    phase = float(np.angle(np.mean(np.exp(1j * angles)))) / (2 * np.pi) * period
    divider_shift = float(np.mod(phase + period, period) - period / 2)
    tank_shift = period / ratio / 2
    if instants[-1] + max(divider_shift, tank_shift) > stop:
        raise ValueError("the last cycle reaches past the end of the record")

    tank_counts = np.diff(np.searchsorted(tank_rises, instants + tank_shift))
    divider_counts = np.diff(np.searchsorted(divider_rises, instants + divider_shift))
    return int(np.count_nonzero((tank_counts != ratio) | (divider_counts != 1)))


# tuning fit

def tuning_fit(voltages, frequencies, target=TARGET_HZ, order=FIT_ORDER):
    """Polynomial of frequency against VCTRL through a band's measured points, about the voltage where it gives
    target.

    Returns v0, the coefficients kv, kv2, ... (Hz/V^k) about v0, the span of the points and the largest
    residual at a point.
    """
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if voltages.ndim != 1 or voltages.shape != frequencies.shape:
        raise ValueError("the tuning points must be two lists of equal length")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(frequencies))):
        raise ValueError("the tuning points hold NaN or inf")
    order = min(order, voltages.size - 2)
    if order < 1:
        raise ValueError(f"{voltages.size} tuning points are too few for a fit")
    order_points = np.argsort(voltages)
    voltages, frequencies = voltages[order_points], frequencies[order_points]
    if np.any(np.diff(voltages) <= 0):
        raise ValueError("two tuning points share a voltage")
    slopes = np.diff(frequencies)
    if not (np.all(slopes < 0) or np.all(slopes > 0)):
        raise ValueError("the band's frequency is not monotonic in VCTRL")
    if not min(frequencies) <= target <= max(frequencies):
        raise ValueError(f"the band does not reach {target / 1e9:.3f} GHz between {voltages[0]} and {voltages[-1]} V")

    polynomial = np.polynomial.Polynomial.fit(voltages, frequencies, order)
    crossing = float(np.interp(target, frequencies if slopes[0] > 0 else frequencies[::-1],
                               voltages if slopes[0] > 0 else voltages[::-1]))
    roots = (polynomial - target).roots()
    roots = roots[np.abs(roots.imag) < 1e-9].real
    roots = roots[(roots >= voltages[0]) & (roots <= voltages[-1])]
    if roots.size == 0:
        raise ValueError("the fitted curve does not reach the target inside the points")
    v0 = float(roots[np.argmin(np.abs(roots - crossing))])

    about = polynomial.convert(domain=[v0 - 1, v0 + 1], window=[-1, 1])
    coefficients = np.zeros(order + 1)
    coefficients[:about.coef.size] = about.coef
    # convert() gives the coefficients of (v - v0); the constant is target up to rounding
    residual = float(np.max(np.abs(polynomial(voltages) - frequencies)))
    return {"v0": v0, "f0": float(coefficients[0]), "coefficients": [float(c) for c in coefficients[1:]],
            "vmin": float(voltages[0]), "vmax": float(voltages[-1]), "residual_hz": residual}


def fit_frequency(fit, vctrl):
    x = np.clip(np.asarray(vctrl, dtype=float), fit["vmin"], fit["vmax"]) - fit["v0"]
    return fit["f0"] + sum(c * x ** (k + 1) for k, c in enumerate(fit["coefficients"]))


def vco_model(fit, amplitude, common, rout):
    """The .model card of vco_behavioural for a fit; amplitude is the tank's differential peak."""
    names = ["kv", "kv2", "kv3", "kv4"]
    if len(fit["coefficients"]) > len(names):
        raise ValueError(f"vco_behavioural takes up to {len(names)} coefficients")
    terms = " ".join(f"{name}={value:.9e}" for name, value in zip(names, fit["coefficients"]))
    return (f".model vco vco_behavioural f0={fit['f0']:.9e} v0={fit['v0']:.6f} {terms} vmin={fit['vmin']:.4f} "
            f"vmax={fit['vmax']:.4f} amplitude={amplitude / 2:.6f} vcm={common:.6f} rout={rout:g}")


# divider and buffer inputs on the tank

def fundamental(time, signal, frequency, start, cycles):
    """Complex peak amplitude of signal's component at frequency over whole cycles from start, by the trapezoidal
    rule on the record's own grid."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("a trace holds NaN or inf")
    stop = start + cycles / frequency
    if cycles < 1 or start < time[0] or stop > time[-1]:
        raise ValueError(f"{cycles} cycles from {start} do not fit in the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    if grid.size < 8 * cycles:
        raise ValueError("too few samples a cycle for the fundamental")
    product = np.interp(grid, time, signal) * np.exp(-2j * np.pi * frequency * grid)
    return complex(np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(grid)) * 2 / (stop - start))


def fundamental_admittance(time, voltage, current, frequency, start, cycles):
    """current / voltage at frequency, from their Fourier components over whole cycles from start."""
    if np.shape(voltage) != np.shape(current):
        raise ValueError("voltage and current must be of equal length")
    base = fundamental(time, voltage, frequency, start, cycles)
    if abs(base) < 2e-6 * np.max(np.abs(voltage)):
        raise ValueError("the voltage has no component at the frequency")
    return fundamental(time, current, frequency, start, cycles) / base


def tank_load_circuit(amplitude, common):
    supply = spice.vdd()
    circuit = "\n".join([
        f"vdd vdd 0 {supply}",
        f"vtp vp 0 sin({common:.6g} {amplitude / 2:.6g} {TARGET_HZ} 0 0 0)",
        f"vtn vn 0 sin({common:.6g} {-amplitude / 2:.6g} {TARGET_HZ} 0 0 0)",
        "xdiva vp vn div2p div2n ibias_diva vdd 0 div2_scl_a",
        "xdivb div2p div2n div4p div4n ibias_divb vdd 0 div2_scl_b",
        "xlevel div4p div4n div4 vdd 0 cml2cmos",
        "xdiv8 div4 div8 vdd 0 div2_tspc",
        "xbuffer vp vn outp outn ibias_buf vdd 0 cml_buffer",
        "cloadp outp 0 100f",
        "cloadn outn 0 100f",
        "cw_div2p div2p 0 4f", "cw_div2n div2n 0 4f", "cw_div4p div4p 0 3f", "cw_div4n div4n 0 3f",
        "cw_div4 div4 0 3f", "cw_div8 div8 0 2f",
        "* the scl stages start from an imbalance, since a noiseless simulation would leave them balanced",
        ".ic v(div2p)=1.45 v(div2n)=1.25 v(div4p)=1.7 v(div4n)=1.5",
    ])
    return "\n".join([circuit, bias_block.lines(circuit, "vdd")])


def tank_load_capacitance(amplitude, common):
    """Capacitance a side that div2_scl_a and cml_buffer put on the tank, at the tank's swing."""
    stop = LOAD_SETTLE + LOAD_CYCLES / TARGET_HZ + 0.1e-9
    result = spice.run("tank_loads", tank_load_circuit(amplitude, common),
                       f"tran {LOAD_STEP / 2:.6g} {stop:.6e} 0 {LOAD_STEP:.6g}",
                       ["v(vp)", "v(vn)", "i(vtp)", "i(vtn)"], options="method=trap")
    omega = 2 * math.pi * TARGET_HZ
    values = []
    for side in ("p", "n"):
        # a source's current flows in at its positive pin, so the load draws -i
        admittance = fundamental_admittance(result["scale"], result[f"v(v{side})"], -result[f"i(vt{side})"],
                                            TARGET_HZ, LOAD_SETTLE, LOAD_CYCLES)
        values.append(admittance.imag / omega)
    capacitance = float(np.mean(values))
    if not 0 < capacitance < 1e-12:
        raise spice.SimulationError(f"the divider and buffer load the tank with {capacitance * 1e15:.1f} fF")
    return capacitance


# settling deck

def counter_delay(divider_delay):
    """The divide-by-32 counter's delay that puts FB125 divider_delay after the tank's zero crossing."""
    if not 0 < divider_delay < REFERENCE_PERIOD / 2:
        raise ValueError(f"a divide chain delay of {divider_delay * 1e12:.4g} ps is not plausible")
    counter = divider_delay - ADC_DELAY - DAC_RAMP / 2
    if counter < 1e-12:
        raise ValueError(f"the divide chain's delay of {divider_delay * 1e12:.3g} ps is shorter than its bridges'")
    return counter


def settling_circuit(fit, tank, load_f, delay, handover, stop, varactor_f, source_ohms, divider_delay):
    """The detector path as lulsa_top connects it, fed from the bias block, with the behavioural oscillator on
    the tank nodes and XSPICE dividers. SS_EN rises at handover; handover None keeps it low. varactor_f is the
    oscillator's capacitance at VCTRL with the tank running, source_ohms the tank's source resistance a side and
    divider_delay the divide chain's delay from the tank's zero crossing to FB125, all measured at the corner."""
    if not 0 < varactor_f < 10e-12:
        raise ValueError(f"the oscillator's capacitance at VCTRL of {varactor_f * 1e12:.3g} pF is not plausible")
    if not 1 <= source_ohms <= 10e3:
        raise ValueError(f"a tank source resistance of {source_ohms:.4g} ohm a side is not plausible")
    counter = counter_delay(divider_delay)
    supply = spice.vdd()
    amplitude, common = tank
    if handover is None:
        enable = "vss_en ss_en 0 0"
    else:
        enable = f"vss_en ss_en 0 pwl(0 0 {handover:.6e} 0 {handover + 50e-12:.6e} {supply})"
    circuit = "\n".join([
        f"vsupply vdd 0 {supply}",
        "",
        "* reference from a 50 ohm source with 125 ps edges, and the pad",
        reference_source(supply, delay, stop),
        "rsource source ref 50",
        "cpad ref 0 10f",
        "",
        "* detector path and filter",
        "xref ref clk clkb vdd 0 ref_buffer",
        "xsspd vp vn clk clkb hp hn vdd 0 sspd",
        "xpulser clk ss_en pulse pulseb vdd 0 pulser",
        "xgm hp hn pulse pulseb ibias_gm vctrl vdd 0 gm_pump",
        "xfilter vctrl preset vsearch vdd 0 loop_filter",
        "vpreset preset 0 0",
        enable,
        "",
        "* oscillator fitted to the band's tuning, with the varactors' capacitance at VCTRL that the tank",
        "* shows at the lock point, as in the model",
        "nvco vp vn vctrl vco",
        vco_model(fit, amplitude, common, source_ohms),
        f"cvaractor vctrl 0 {varactor_f:.4e}",
        "",
        "* divider and buffer inputs on the tank, and the helper's pfd and div2_tspc on the clock",
        f"cin_vp vp 0 {load_f:.4e}",
        f"cin_vn vn 0 {load_f:.4e}",
        "cin_clk clk 0 12f",
        "",
        "* wire loads of lulsa_top",
        "cw_vp vp 0 15f", "cw_vn vn 0 15f", "cw_clk clk 0 8f", "cw_clkb clkb 0 4f", "cw_hp hp 0 2f",
        "cw_hn hn 0 2f", "cw_pulse pulse 0 3f", "cw_pulseb pulseb 0 3f", "cw_vctrl vctrl 0 20f",
        "",
        "* divide by 32, FB125 coming the divide chain's measured delay after the tank's crossing. the logic's",
        "* two clocks drive nothing here and keep 1 ps stages. xspice delays default to 1 ns, so each is set",
        "aadc_vco [%vd(vp vn)] [vco_digital] adc_zero",
        "aadc_ref [clk] [ref_digital] adc_half",
        "adiv32 vco_digital fb_digital divide_32",
        "adiv_ref2 ref_digital ref2_digital divide_2",
        "adiv_fb2 fb_digital fb2_digital divide_2",
        "adac [fb_digital ref2_digital fb2_digital] [fb125 clk_ref2 clk_fb2] dac_rail",
        f".model adc_zero adc_bridge(in_low=-0.01 in_high=0.01 rise_delay={ADC_DELAY:g} fall_delay={ADC_DELAY:g})",
        f".model adc_half adc_bridge(in_low={supply / 2 - 0.01:.4f} in_high={supply / 2 + 0.01:.4f} "
        f"rise_delay={ADC_DELAY:g} fall_delay={ADC_DELAY:g})",
        f".model divide_32 d_fdiv(div_factor=32 high_cycles=16 i_count=0 rise_delay={counter:.6e} "
        f"fall_delay={counter:.6e})",
        ".model divide_2 d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=1p fall_delay=1p)",
        f".model dac_rail dac_bridge(out_low=0 out_high={supply} out_undef={supply / 2} t_rise={DAC_RAMP:g} "
        f"t_fall={DAC_RAMP:g})",
        "cw_fb125 fb125 0 4f", "cw_clk_ref2 clk_ref2 0 4f", "cw_clk_fb2 clk_fb2 0 4f",
        "",
        "* both filter capacitors start at the fitted curve's 4.000 GHz voltage",
        f".ic v(vctrl)={fit['v0']:.6f} v(xfilter.vc)={fit['v0']:.6f}",
    ])
    return "\n".join([circuit, "", "* bias, held enabled", bias_block.lines(circuit, "vdd")])


def run_settling(name, fitted, delay, handover, stop, step=SETTLING_STEP):
    """The settling deck's run; fitted holds settling_circuit's corner inputs by name."""
    if not OSDI.is_file():
        raise spice.SimulationError(f"{OSDI} is missing; run make build")
    analysis = f"pre_osdi {OSDI}\ntran {step:.6g} {stop:.6e} 0 {step:.6g}"
    return spice.run(name, settling_circuit(delay=delay, handover=handover, stop=stop, **fitted), analysis,
                     VECTORS, options=DECK_OPTIONS)


def settling_figures(instants, errors, handover, held=HELD_CYCLES):
    """Error at the first active instant, and the largest, mean and span over the last held instants."""
    instants = np.asarray(instants, dtype=float)
    errors = np.asarray(errors, dtype=float)
    active = instants > handover
    if np.count_nonzero(active) < held + 1:
        raise ValueError(f"{np.count_nonzero(active)} active instants, at least {held + 1} needed")
    errors = errors[active]
    last = measure.settled_window(errors, held)
    return {
        "start_error_ps": float(errors[0]) * 1e12,
        "phase_error_ps": measure.largest_magnitude(last) * 1e12,
        "settled_error_ps": float(np.mean(last)) * 1e12,
        "settled_span_ps": float(np.ptp(last)) * 1e12,
    }


def settling(corner, skew, step=SETTLING_STEP, cycles=SETTLE_CYCLES, label=""):
    """Fit, loads, the placing run and the settling run; returns figures, the run and its instants and errors."""
    extra = corner.extra
    if corner.divider_delay_s is None or "tank_source_ohms" not in extra:
        raise ValueError(f"corner {corner.name} lacks the divide chain's delay or the tank's source resistance")
    voltages, frequencies = corner.tuning[0]
    tank = (extra["amplitude_v"], extra["common_mode_v"])
    fitted = {"fit": tuning_fit(voltages, frequencies), "tank": tank, "load_f": tank_load_capacitance(*tank),
              "varactor_f": extra["oscillator_capacitance_f"], "source_ohms": extra["tank_source_ohms"],
              "divider_delay": corner.divider_delay_s}

    place = run_settling(f"settling_place{label}", fitted, REFERENCE_DELAY, None, HANDOVER + REFERENCE_PERIOD * 3 / 4,
                         step)
    delay = placed_delay(*errors_at_edges(place, skew), HANDOVER, START_ERROR_AIM)
    handover = HANDOVER + delay - REFERENCE_DELAY
    stop = handover + (cycles + HELD_CYCLES) * REFERENCE_PERIOD
    result = run_settling(f"settling{label}", fitted, delay, handover, stop, step)
    instants, errors = errors_at_edges(result, skew)
    figures = settling_figures(instants, errors, handover)
    time_axis = result["scale"]
    counted = instants[(instants > handover) & (instants + REFERENCE_PERIOD / 2 < time_axis[-1])]
    figures["count_errors"] = count_errors(counted, measure.crossings(time_axis, result["v(vp)"] - result["v(vn)"]),
                                           measure.crossings(time_axis, result["v(fb125)"], spice.vdd() / 2),
                                           time_axis[-1])

    fit = fitted["fit"]
    figures.update({
        "fit_v0_v": fit["v0"],
        "fit_kv_mhz_per_v": fit["coefficients"][0] / 1e6,
        "fit_residual_mhz": fit["residual_hz"] / 1e6,
        "load_ff": fitted["load_f"] * 1e15,
        "varactor_pf": fitted["varactor_f"] * 1e12,
        "source_ohms": fitted["source_ohms"],
        "divider_delay_ps": fitted["divider_delay"] * 1e12,
        "vctrl_final_v": detector.window_mean(result["scale"], result["v(vctrl)"], result["scale"][-1] - REFERENCE_PERIOD,
                                              result["scale"][-1]),
    })
    return figures, result, instants, errors, handover
