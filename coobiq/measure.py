import argparse
import math
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

# a logic column that never switches would put half its maximum inside numerical
# noise, so its maximum must reach this level before half of it counts as an edge
LOGIC_HIGH_FLOOR = 0.5

MEAN_SAMPLES_MIN = 4

MACRO_COLUMNS = ("en", "ready", "preset", "ota1", "ota2", "i1", "i2", "i3", "i4")

# the falling PRESET edge couples into the ota outputs through the switch gates at once, so
# the macro is compared with the reference 1 ns before PRESET falls to 90% of its high level
PRESET_RELEASE_FRACTION = 0.9
PRESET_RELEASE_LEAD = 1e-9

# the output's held value is read where the early phase starts to fall
HELD_FRACTION = 0.9
# and that instant must lie within a quarter period of a clk rise
PERIOD_FRACTION_NEAR = 0.25

# the power-down level of the output is read this long before enable crosses half its level
POWERDOWN_LEAD = 10e-9

# the output is read where the early phase 2 falls, because for about 3 ns after p2 falls the
# switch from C3 to V2 releases its channel charge onto the output, by an amount that depends
# on the output level
OUTPUT_PHASE = "p2e"

ADC_COLUMNS = ("clk", "vout_loaded", "vout_unloaded", "sample", "track", "trackb", "p2e", "p2v", "n1_loaded", "n1_unloaded")

# the two gates of the adc switch must start to move within this of each other
GATE_SKEW_MAX = 2e-9

# the adc switch's gates couple into VOUT from the first millivolts of their swing, so VOUT is read
# this long before the earlier gate has moved a tenth of its swing
READ_LEAD = 0.5e-9

# the sampling capacitor is read for its pedestal this long after its switch's gate is halfway down
PEDESTAL_DELAY = 2e-9

# just before its switch opens, the capacitor must sit this close to the loaded output, or it never tracked
TRACK_BAND = 5e-3

# the settled shift is fitted over at least this many periods, with the pole pair of the output's own step
FIT_SAMPLES_MIN = 12
POLE_MAGNITUDE_RANGE = (0.8, 0.99)
# and no settled value is given where the differences scatter about the fit by more than the
# larger of these, a fifth of the rows' limit or a share of the value itself
FIT_SCATTER_MAX = 10e-6
FIT_SCATTER_SHARE = 0.05


# the filter's slow pole pair, one clock period apart, from the ratio set's difference equations;
# the transistors move it by less than 0.01 in magnitude and angle (rad), and a slip in the
# capacitor arrays moves it well away (0.928 at 0.057 rad with every array one unit short)
SLOW_POLE = 0.9140 + 0.0819j
POLE_NEAR = ([abs(SLOW_POLE) - 0.01, np.angle(SLOW_POLE) - 0.01], [abs(SLOW_POLE) + 0.01, np.angle(SLOW_POLE) + 0.01])
POLE_ANYWHERE = ([0.5, 0.01], [0.999, 1.5])
# the transistor records leave a few microvolts, so a fit that leaves more has met something
# that is neither a tone nor the slow mode, such as a step inside its window
SETTLING_RESIDUAL = 20e-6


class MeasureError(Exception):
    pass


def read_waveform(path, names):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not a text file") from None

    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path} is empty")

    # header
    header = lines[0].split()
    if not header or header[0] != "time":
        raise MeasureError(f"{path} line 1: header {lines[0].strip()!r} does not start with time")
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path} line 1: column {', '.join(repeated)} appears twice")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")

    # data rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path} holds {len(rows)} time points")

    # finite values, monotonic time
    data = np.array(rows)
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, column = bad[0]
        raise MeasureError(f"{path} line {row + 2}: {header[column]} is {data[row, column]}")
    backwards = np.nonzero(np.diff(data[:, 0]) < 0)[0]
    if backwards.size:
        raise MeasureError(f"{path} line {backwards[0] + 3}: time runs backwards")

    return {name: data[:, header.index(name)] for name in ["time", *names]}


def logic_level(wave, name):
    high = wave[name].max()
    if high < LOGIC_HIGH_FLOOR:
        raise MeasureError(f"{name} never rises above {LOGIC_HIGH_FLOOR} V (its maximum is {high:.3g} V)")
    return high / 2


def crossings(time, values, level, edge):
    before, after = values[:-1], values[1:]
    if edge == "rising":
        index = np.nonzero((before < level) & (after >= level))[0]
    elif edge == "falling":
        index = np.nonzero((before > level) & (after <= level))[0]
    else:
        raise ValueError(f"edge must be rising or falling, not {edge!r}")
    fraction = (level - before[index]) / (after[index] - before[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edges(wave, name, edge):
    return crossings(wave["time"], wave[name], logic_level(wave, name), edge)


def first_edge(wave, name, edge, after=-math.inf):
    found = edges(wave, name, edge)
    found = found[found > after]
    if not found.size:
        since = "" if after == -math.inf else f" after {after * 1e9:.1f} ns"
        raise MeasureError(f"no {edge} edge of {name}{since}")
    return found[0]


def sample_at(time, values, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError(f"sample instants run outside the data ({span(time[0], time[-1])})")
    return np.interp(instants, time, values)


def sampled(wave, signal, phase):
    instants = edges(wave, phase, "falling")
    return instants, sample_at(wave["time"], wave[signal], instants)


def span(start, stop):
    return f"{start * 1e6:g} to {stop * 1e6:g} us"


def check_window(wave, start, stop):
    time = wave["time"]
    if not start < stop:
        raise MeasureError(f"window {span(start, stop)} is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {span(start, stop)} lies outside the data ({span(time[0], time[-1])})")


def window(wave, instants, values, start, stop, label, least=MEAN_SAMPLES_MIN):
    check_window(wave, start, stop)
    inside = (instants >= start) & (instants < stop)
    count = int(inside.sum())
    if count < least:
        raise MeasureError(f"{count} samples of {label} in {span(start, stop)}, at least {least} needed")
    return instants[inside], values[inside]


def common_period(frequencies):
    ratios = [Fraction(frequency / frequencies[0]).limit_denominator(1000) for frequency in frequencies]
    denominator = math.lcm(*(ratio.denominator for ratio in ratios))
    divisor = math.gcd(*(int(ratio * denominator) for ratio in ratios))
    return denominator / (divisor * frequencies[0])


def tone_columns(times, frequencies):
    phase = 2 * np.pi * np.outer(times - times[0], frequencies)
    return [np.ones_like(times), *np.cos(phase).T, *np.sin(phase).T]


def mode_columns(times, pole):
    periods = (times - times[0]) / np.median(np.diff(times))
    decay = np.abs(pole) ** periods
    return [decay * np.cos(np.angle(pole) * periods), decay * np.sin(np.angle(pole) * periods)]


def solve(columns, values, unknowns):
    matrix = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < unknowns:
        raise MeasureError("the tones cannot be told apart with these sample instants")
    return solution, matrix @ solution - values


def fit_tones(times, values, frequencies, settling=False):
    frequencies = np.asarray(frequencies, dtype=float)
    unknowns = 1 + 2 * frequencies.size + (2 if settling else 0)
    if times.size < unknowns + (2 if settling else 0):
        raise MeasureError(f"{times.size} samples cannot fit {unknowns} unknowns")
    sample_rate = 1 / np.median(np.diff(times))
    if frequencies.size and frequencies.max() >= sample_rate / 2:
        raise MeasureError(f"tone at {frequencies.max():g} Hz is not below half the sample rate ({sample_rate:g} Hz)")

    tones = tone_columns(times, frequencies)
    if not settling:
        solution = solve(tones, values, unknowns)[0]
    else:
        # the filter's slow pole pair is fitted with the tones, so that its decaying ringing after
        # ready needs no waiting out; the pole is looked for near the ratio set's first, and over
        # the whole decaying, oscillating range only where that leaves more than the records do
        for bounds in (POLE_NEAR, POLE_ANYWHERE):
            solution, residual = settling_fit(times, values, tones, unknowns, bounds)
            spread = float(np.sqrt(np.mean(residual ** 2)))
            if spread <= SETTLING_RESIDUAL:
                break
        else:
            raise MeasureError(f"the fit of the tones and the slow mode leaves {1e6 * spread:.3g} uV rms,"
                               f" more than {1e6 * SETTLING_RESIDUAL:g} uV, so the record holds more than these")
    cosine, sine = solution[1:1 + frequencies.size], solution[1 + frequencies.size:1 + 2 * frequencies.size]
    return solution[0], np.hypot(cosine, sine)


def settling_fit(times, values, tones, unknowns, bounds):
    # in microvolts, so that the solver's gradient tests see numbers near one
    def residual(polar):
        pole = polar[0] * np.exp(1j * polar[1])
        return 1e6 * solve(tones + mode_columns(times, pole), values, unknowns)[1]

    start = [abs(SLOW_POLE), np.angle(SLOW_POLE)]
    polar = least_squares(residual, start, bounds=bounds, x_scale=0.01, xtol=1e-12, ftol=1e-15, gtol=1e-12).x
    return solve(tones + mode_columns(times, polar[0] * np.exp(1j * polar[1])), values, unknowns)


def settled(times, values):
    return fit_tones(times, values, [], settling=True)[0]


def decibels(ratio, what):
    if not ratio > 0:
        raise MeasureError(f"{what} is {ratio:g}, which has no value in dB")
    return 20 * math.log10(ratio)


def thd(times, values, fundamental, sample_rate, settling=False):
    top = math.ceil(sample_rate / (2 * fundamental)) - 1
    if top < 2:
        raise MeasureError(f"no harmonic of {fundamental:g} Hz lies below half the sample rate")
    _, amplitudes = fit_tones(times, values, fundamental * np.arange(1, top + 1), settling=settling)
    harmonic_power = np.sum(amplitudes[1:] ** 2)
    if not harmonic_power > 0 or not amplitudes[0] > 0:
        raise MeasureError("fundamental or harmonic power is zero")
    return 10 * math.log10(harmonic_power / amplitudes[0] ** 2)


def settling_time(times, values, ready, final, band):
    after = times >= ready
    if not after.any():
        raise MeasureError("no output sample after ready")
    outside = np.abs(values[after] - final) > band
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last == outside.size - 1:
        raise MeasureError(f"output never enters the band of {band:g} V around {final:g} V")
    return times[after][last + 1] - ready


def wake_events(wave, macro):
    enable = first_edge(wave, f"en_{macro}", "rising")
    ready = first_edge(wave, f"ready_{macro}", "rising", after=enable)
    level = PRESET_RELEASE_FRACTION * wave[f"preset_{macro}"].max()
    release = crossings(wave["time"], wave[f"preset_{macro}"], level, "falling")
    release = release[release > enable]
    if not release.size:
        raise MeasureError(f"preset_{macro} never starts to fall after its enable")
    return enable, ready, release[0] - PRESET_RELEASE_LEAD


def errors_against_reference(wave, macro, instant):
    def at(name):
        return float(np.interp(instant, wave["time"], wave[name]))

    bias = []
    for k in range(1, 5):
        reference = abs(at(f"i{k}_r"))
        if reference == 0:
            raise MeasureError(f"i{k}_r is zero at {instant * 1e9:.1f} ns")
        bias.append(abs(abs(at(f"i{k}_{macro}")) - reference) / reference)
    ota = [abs(at(f"ota{k}_{macro}") - at(f"ota{k}_r")) for k in (1, 2)]
    return 100 * max(bias), 1000 * max(ota)


def check_reference(wave, instant):
    # the reference's ready never rises, so its logic level comes from its own enable
    level = logic_level(wave, "en_r")
    preset = float(np.interp(instant, wave["time"], wave["preset_r"]))
    ready = float(np.interp(instant, wave["time"], wave["ready_r"]))
    if preset < level or ready > level:
        raise MeasureError(
            f"reference reads preset {preset:.3f} V and ready {ready:.3f} V at {instant * 1e9:.1f} ns,"
            f" so it is not held in preset"
        )


def measure_response(arguments):
    wave = read_waveform(arguments.file, ["vin", "vout", "p1e", OUTPUT_PHASE])
    check_window(wave, arguments.start, arguments.stop)
    frequencies = [arguments.f1, arguments.f2]

    period = common_period(frequencies)
    periods = math.floor((arguments.stop - arguments.start) / period + 1e-6)
    if periods < 1:
        raise MeasureError(f"window holds no whole period of {1 / period:g} Hz")
    stop = arguments.start + periods * period

    amplitudes = {}
    for signal, phase in (("vin", "p1e"), ("vout", OUTPUT_PHASE)):
        times, values = window(wave, *sampled(wave, signal, phase), arguments.start, stop, signal)
        amplitudes[signal] = fit_tones(times, values, frequencies, settling=arguments.settling and signal == "vout")[1]

    figures = {}
    for frequency, amplitude_in, amplitude_out in zip(frequencies, amplitudes["vin"], amplitudes["vout"]):
        if amplitude_in == 0:
            raise MeasureError(f"input has no tone at {frequency:g} Hz")
        name = f"gain_{frequency / 1e3:g}k_db"
        figures[name] = decibels(amplitude_out / amplitude_in, f"output over input at {frequency:g} Hz")
    return figures


def measure_dcgain(arguments):
    wave = read_waveform(arguments.file, ["vinsrc", "vin", "vout", "p1e", OUTPUT_PHASE])
    means = {}
    for signal, phase in (("vinsrc", "p1e"), ("vin", "p1e"), ("vout", OUTPUT_PHASE)):
        instants, values = sampled(wave, signal, phase)
        for level, (start, stop) in (("low", arguments.low), ("high", arguments.high)):
            times, inside = window(wave, instants, values, start, stop, signal)
            means[signal, level] = settled(times, inside) if arguments.settling and signal == "vout" else inside.mean()
    step = {signal: means[signal, "high"] - means[signal, "low"] for signal in ("vinsrc", "vin", "vout")}
    if step["vin"] == 0 or step["vinsrc"] == 0:
        raise MeasureError("input does not step between the low and high windows")

    # the switched input draws its current through the source resistance, so the pin steps less
    # than the source, and the ratio gives the input's equivalent resistance
    drop = step["vinsrc"] - step["vin"]
    if not drop * step["vinsrc"] > 0:
        raise MeasureError(f"the pin steps {1e3 * step['vin']:.4f} mV for {1e3 * step['vinsrc']:.4f} mV at the source,"
                           " so the input draws no current")
    return {
        "gain_db": decibels(step["vout"] / step["vin"], "output step over input step"),
        "source_gain_db": decibels(step["vout"] / step["vinsrc"], "output step over source step"),
        "input_resistance_kohm": 1e-3 * arguments.source_ohm * step["vin"] / drop,
    }


def sample_period(instants):
    if instants.size < 2:
        raise MeasureError(f"{OUTPUT_PHASE} falls {instants.size} times, too few to give its period")
    return np.median(np.diff(instants))


def first_period_after(instants, ready):
    # the p2e fall that ends the preset's own phase 2 lies within a few ns of ready, on either
    # side, so the first output sample one period on is the first fall half a period past ready
    later = instants[instants > ready + sample_period(instants) / 2]
    if not later.size:
        raise MeasureError(f"no {OUTPUT_PHASE} fall one period after ready")
    return later[0]


def preset_start(wave, instants, vsg):
    # each integrator output is read at the end of its own hold phase, the first one that ends a
    # period or more after ready: V2 where p2e falls, V1 where p1e falls; V1 steps by about
    # 1.5 mV while it integrates in phase 2, and back as phase 1 begins
    ready = first_edge(wave, "ready", "rising")
    holds = edges(wave, "p1e", "falling")
    holds = holds[holds > ready + sample_period(instants)]
    if not holds.size:
        raise MeasureError("no p1e fall one period after ready")
    at = {"v1": holds[0], "vout": first_period_after(instants, ready)}
    start = {name: 1000 * (float(np.interp(at[name], wave["time"], wave[name])) - vsg) for name in at}
    return {"v1_start_mv": start["v1"], "v2_start_mv": start["vout"],
            "preset_start_mv": max(abs(value) for value in start.values())}


def measure_offset(arguments):
    columns = ["vout", OUTPUT_PHASE] + (["v1", "ready", "p1e"] if arguments.preset_start else [])
    wave = read_waveform(arguments.file, columns)
    instants, values = sampled(wave, "vout", OUTPUT_PHASE)
    times, inside = window(wave, instants, values, arguments.start, arguments.stop, "vout")
    level = settled(times, inside) if arguments.settling else inside.mean()
    figures = {"offset_mv": 1000 * (level - arguments.vsg)}
    if arguments.preset_start:
        figures.update(preset_start(wave, instants, arguments.vsg))
    return figures


def measure_thd(arguments):
    wave = read_waveform(arguments.file, ["vout", OUTPUT_PHASE])
    length = arguments.periods / arguments.f0
    times, values = window(wave, *sampled(wave, "vout", OUTPUT_PHASE), arguments.start, arguments.start + length, "vout")
    return {"thd_dbc": thd(times, values, arguments.f0, times.size / length, settling=arguments.settling)}


def measure_settling(arguments):
    wave = read_waveform(arguments.file, ["vout", "v1", "v2", "ready", OUTPUT_PHASE])
    ready = first_edge(wave, "ready", "rising")
    instants, values = sampled(wave, "vout", OUTPUT_PHASE)

    end = wave["time"][-1]
    span_start = end - arguments.final_span
    if span_start <= ready:
        raise MeasureError(f"ready rises at {ready * 1e6:g} us, inside the final span")
    _, tail = window(wave, instants, values, span_start, end, "vout")
    if arguments.final_from is None:
        final = tail.mean()
    else:
        if arguments.final_from <= ready:
            raise MeasureError(f"ready rises at {ready * 1e6:g} us, inside the fit of the final value")
        final = settled(*window(wave, instants, values, arguments.final_from, end, "vout"))
    if np.any(np.abs(tail - final) > arguments.band):
        raise MeasureError(
            f"vout is still outside {arguments.band:g} V of its final value {final:.4f} V"
            f" in the last {arguments.final_span * 1e6:g} us"
        )

    settle = settling_time(instants, values, ready, final, arguments.band)
    return {
        "settle_us": 1e6 * settle,
        "final_v": final,
        "v1_ready_v": float(np.interp(ready, wave["time"], wave["v1"])),
        "v2_ready_v": float(np.interp(ready, wave["time"], wave["v2"])),
    }


def band_crossing(time, values, instant, reference, band, direction):
    # walks from the instant, forwards or backwards, until the output leaves the band around its
    # value there, and interpolates the crossing
    side = time > instant if direction > 0 else time < instant
    order = slice(None) if direction > 0 else slice(None, None, -1)
    times = np.concatenate([[instant], time[side][order]])
    offsets = np.concatenate([[0.0], values[side][order] - reference])
    outside = np.abs(offsets) > band
    if not outside.any():
        raise MeasureError(f"the output stays within {1e3 * band:g} mV of {reference:.4f} V to the end of the data")
    k = int(np.argmax(outside))
    limit = math.copysign(band, offsets[k])
    return times[k - 1] + (limit - offsets[k - 1]) / (offsets[k] - offsets[k - 1]) * (times[k] - times[k - 1])


def edge_starts(wave, name, edge):
    # where each edge leaves the last tenth of its swing before it
    halfway = edges(wave, name, edge)
    high = np.median(wave[name][wave[name] > logic_level(wave, name)])
    level = HELD_FRACTION * high if edge == "falling" else (1 - HELD_FRACTION) * high
    starts = crossings(wave["time"], wave[name], level, edge)
    return np.array([starts[starts < instant][-1] for instant in halfway if np.any(starts < instant)])


def output_windows(wave, signal, phase, start, stop, band):
    # the span around each fall of the phase in which the output stays within the band of its value there
    time, values = wave["time"], wave[signal]
    # the p2v switches open with p2e and kick V2 through C3 by about 0.5 mV within the edge, so
    # the held value is read where p2e starts to fall, not halfway down
    instants = edge_starts(wave, phase, "falling")
    instants = instants[(instants >= start) & (instants < stop)]
    if instants.size < MEAN_SAMPLES_MIN:
        raise MeasureError(f"{instants.size} falls of {phase} in {span(start, stop)}, at least {MEAN_SAMPLES_MIN} needed")
    rises, falls = edges(wave, "clk", "rising"), edges(wave, "clk", "falling")
    if rises.size < 2:
        raise MeasureError(f"clk rises {rises.size} times, too few to give its period")
    near = PERIOD_FRACTION_NEAR * np.median(np.diff(rises))

    windows = []
    for instant in instants:
        reference = float(np.interp(instant, time, values))
        begin = band_crossing(time, values, instant, reference, band, -1)
        end = band_crossing(time, values, instant, reference, band, 1)
        # the clk rise that ends phase 2 comes a fraction of a ns before p2e starts to fall, so
        # it is taken as the rise nearest to that instant
        rise = rises[np.argmin(np.abs(rises - instant))]
        fall = falls[falls < rise]
        if abs(rise - instant) > near or not fall.size:
            raise MeasureError(f"no clk edges around the {phase} fall at {instant * 1e9:.1f} ns")
        windows.append((begin - fall[-1], end - rise, end - begin))
    return np.array(windows)


def measure_window(arguments):
    levels = arguments.levels
    wave = read_waveform(arguments.file, ["clk"] + [f"{kind}_{level}" for level in levels for kind in ("vout", "p2e")])
    figures = {}
    worst = []
    for level in levels:
        windows = output_windows(wave, f"vout_{level}", f"p2e_{level}", arguments.start, arguments.stop, arguments.band)
        begin, end, length = windows[:, 0].max(), windows[:, 1].min(), windows[:, 2].min()
        figures[f"window_start_{level}_ns"] = 1e9 * begin
        figures[f"window_end_{level}_ns"] = 1e9 * end
        figures[f"window_length_{level}_ns"] = 1e9 * length
        worst.append((begin, end, length))
    worst = np.array(worst)
    return {
        "window_start_ns": 1e9 * worst[:, 0].max(),
        "window_end_ns": 1e9 * worst[:, 1].min(),
        "window_length_ns": 1e9 * worst[:, 2].min(),
        **figures,
    }


def measure_wakeup(arguments):
    names = [f"{column}_{macro}" for macro in "abr" for column in MACRO_COLUMNS]
    wave = read_waveform(arguments.file, names)
    events = {macro: wake_events(wave, macro) for macro in "ab"}
    wake = {macro: events[macro][1] - events[macro][0] for macro in "ab"}

    early, late = sorted("ab", key=lambda macro: events[macro][1])
    for macro in (early, late):
        check_reference(wave, events[macro][2])
    errors = {macro: errors_against_reference(wave, macro, events[macro][2]) for macro in "ab"}

    # the output pin in power-down, just before each enable, and its range from enable to ready
    time = wave["time"]
    through = np.concatenate([wave[f"ota2_{macro}"][(time >= events[macro][0]) & (time <= events[macro][1])]
                              for macro in "ab"])
    parked = [float(np.interp(events[macro][0] - POWERDOWN_LEAD, time, wave[f"ota2_{macro}"])) for macro in "ab"]

    return {
        "wake_ns": 1e9 * max(wake.values()),
        "wake_a_ns": 1e9 * wake["a"],
        "wake_b_ns": 1e9 * wake["b"],
        "bias_error_pct": errors[early][0],
        "ota_error_mv": errors[early][1],
        "bias_error_late_pct": errors[late][0],
        "ota_error_late_mv": errors[late][1],
        "bias_error_a_pct": errors["a"][0],
        "ota_error_a_mv": errors["a"][1],
        "bias_error_b_pct": errors["b"][0],
        "ota_error_b_mv": errors["b"][1],
        "vout_powerdown_low_v": min(parked),
        "vout_powerdown_high_v": max(parked),
        "vout_wake_low_v": float(through.min()),
        "vout_wake_high_v": float(through.max()),
    }


def pole_pair(values):
    # the slow pole pair by linear prediction on the period-to-period steps of a ringing output
    steps = np.diff(values)
    if steps.size < FIT_SAMPLES_MIN - 1:
        raise MeasureError(f"{values.size} output samples cannot give the pole pair, at least {FIT_SAMPLES_MIN} needed")
    matrix = np.column_stack([steps[1:-1], steps[:-2]])
    (trace, determinant), _, rank, _ = np.linalg.lstsq(matrix, steps[2:], rcond=None)
    if rank < 2:
        raise MeasureError("the unloaded output does not ring in the window, so its pole pair cannot be fitted")
    discriminant = trace ** 2 + 4 * determinant
    if discriminant >= 0:
        raise MeasureError("the unloaded output's steps show no complex pole pair")
    pole = complex(trace / 2, math.sqrt(-discriminant) / 2)
    low, high = POLE_MAGNITUDE_RANGE
    if not low < abs(pole) < high:
        raise MeasureError(f"the fitted pole pair has magnitude {abs(pole):.4f}, outside {low} to {high}")
    return pole


def settled_value(values, pole):
    if values.size < FIT_SAMPLES_MIN:
        raise MeasureError(f"{values.size} samples cannot give a settled value, at least {FIT_SAMPLES_MIN} needed")
    periods = np.arange(values.size, dtype=float)
    solution, residual = solve(tone_columns(periods, []) + mode_columns(periods, pole), values, 3)
    scatter = float(np.sqrt(np.mean(residual ** 2)))
    allowed = max(FIT_SCATTER_MAX, FIT_SCATTER_SHARE * abs(solution[0]))
    if scatter > allowed:
        raise MeasureError(f"the per-period differences scatter by {1e6 * scatter:.1f} uV rms about the fit,"
                           f" more than {1e6 * allowed:.3g} uV, so no settled value is given")
    return solution[0], scatter


def worst(values):
    return float(values[np.argmax(np.abs(values))])


def periodic(instants, start, stop, label):
    chosen = instants[(instants >= start) & (instants <= stop)]
    if chosen.size < FIT_SAMPLES_MIN:
        raise MeasureError(f"{chosen.size} {label} in {span(start, stop)}, at least {FIT_SAMPLES_MIN} needed")
    return chosen


def measure_adc(arguments):
    wave = read_waveform(arguments.file, list(ADC_COLUMNS))
    time = wave["time"]
    stop = time[-1] if arguments.stop is None else arguments.stop
    check_window(wave, arguments.start, stop)

    def difference(name, instants):
        return sample_at(time, wave[f"{name}_loaded"], instants) - sample_at(time, wave[f"{name}_unloaded"], instants)

    # adc read, just before its switch opens, and the pedestal it leaves
    # the pmos gate's inverter is one stage ahead of the nmos gate's buffer, so the switch starts
    # to open, and to kick VOUT, on whichever gate moves first
    falls = periodic(edge_starts(wave, "track", "falling"), arguments.start, stop, "openings of the adc switch")
    rises = edge_starts(wave, "trackb", "rising")
    if not rises.size:
        raise MeasureError("the adc switch's pmos gate never rises")
    partners = rises[np.argmin(np.abs(rises[None, :] - falls[:, None]), axis=1)]
    skew = np.abs(partners - falls)
    if skew.max() > GATE_SKEW_MAX:
        k = int(np.argmax(skew))
        raise MeasureError(f"the adc switch's gates start to move {1e9 * skew[k]:.1f} ns apart at {falls[k] * 1e9:.1f} ns")
    opens = np.minimum(falls, partners) - READ_LEAD
    halfway = edges(wave, "track", "falling")
    halfway = np.array([halfway[halfway > instant][0] for instant in opens if np.any(halfway > instant)])
    if halfway.size < opens.size:
        raise MeasureError("the adc switch's gate starts to fall at the end of the data")
    tracked = sample_at(time, wave["sample"], opens)
    loaded = sample_at(time, wave["vout_loaded"], opens)
    apart = np.abs(tracked - loaded)
    if apart.max() > TRACK_BAND:
        k = int(np.argmax(apart))
        raise MeasureError(f"the sampling capacitor sits {1e3 * apart[k]:.2f} mV from VOUT as its switch opens"
                           f" at {opens[k] * 1e9:.1f} ns, so it did not track")
    pedestal = sample_at(time, wave["sample"], halfway + PEDESTAL_DELAY) - tracked
    read = difference("vout", opens)

    # held output where p2e starts to fall, and n1 where p2v falls
    held_at = periodic(edge_starts(wave, "p2e", "falling"), arguments.start, stop, "falls of p2e")
    held = difference("vout", held_at)
    residual_at = periodic(edges(wave, "p2v", "falling"), arguments.start, stop, "falls of p2v")
    residual = difference("n1", residual_at)

    # the switch's opening and p2v's fall against the clk rise that ends phase 2
    clk_rises = edges(wave, "clk", "rising")
    ends = clk_rises[np.argmin(np.abs(clk_rises[None, :] - residual_at[:, None]), axis=1)]
    lead = residual_at - opens[np.argmin(np.abs(opens[None, :] - residual_at[:, None]), axis=1)]

    # settled values, with the pole pair of the unloaded output's step
    pole = pole_pair(sample_at(time, wave["vout_unloaded"], held_at))
    held_settled, held_scatter = settled_value(held, pole)
    read_settled, read_scatter = settled_value(read, pole)

    # the early reads follow the output's own step, so only the final span's reads stand beside the settled value
    final = read[opens >= stop - arguments.final_span]
    if not final.size:
        raise MeasureError(f"no adc read in the last {arguments.final_span * 1e6:g} us of the window")

    return {
        "read_error_uv": 1e6 * worst(np.append(final, read_settled)),
        "read_error_settled_uv": 1e6 * read_settled,
        "read_error_final_uv": 1e6 * worst(final),
        "pedestal_mv": 1e3 * worst(pedestal),
        "held_shift_uv": 1e6 * held_settled,
        "held_shift_last_uv": 1e6 * held[-1],
        "n1_residual_uv": 1e6 * worst(residual),
        "fit_rms_uv": 1e6 * max(held_scatter, read_scatter),
        "p2v_after_clk_ns": 1e9 * float(np.median(residual_at - ends)),
        "open_before_p2v_ns": 1e9 * float(np.median(lead)),
        "pole_magnitude": abs(pole),
        "pole_angle_deg": math.degrees(math.atan2(pole.imag, pole.real)),
    }


# command line
def report(label, compute):
    # prints the figures as "name = value", or the error with exit status 1
    try:
        figures = compute()
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} came out as {value}")
    except MeasureError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def positive(text):
    value = float(text)
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def positive_count(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not a positive count")
    return value


def parser():
    top = argparse.ArgumentParser(prog="python3 -m coobiq.measure")
    commands = top.add_subparsers(dest="command", required=True)

    def command(name, function, text):
        sub = commands.add_parser(name, help=text)
        sub.add_argument("file", help="wrdata file with a header line")
        sub.set_defaults(measure=function)
        return sub

    def settling(sub, what):
        sub.add_argument("--settling", action="store_true", help=f"fit the filter's slow pole pair with {what}")

    sub = command("response", measure_response, "gain at two tones fitted together")
    sub.add_argument("--from", dest="start", type=float, required=True)
    sub.add_argument("--to", dest="stop", type=float, required=True)
    sub.add_argument("--f1", type=positive, default=100e3)
    sub.add_argument("--f2", type=positive, default=500e3)
    settling(sub, "the output, so its ringing need not be waited out")

    sub = command("dcgain", measure_dcgain, "gain between two DC levels")
    sub.add_argument("--low", type=float, nargs=2, metavar=("FROM", "TO"), required=True)
    sub.add_argument("--high", type=float, nargs=2, metavar=("FROM", "TO"), required=True)
    sub.add_argument("--source-ohm", dest="source_ohm", type=positive, default=5e3)
    settling(sub, "the output, so its ringing need not be waited out")

    sub = command("offset", measure_offset, "mean output less signal ground")
    sub.add_argument("--from", dest="start", type=float, required=True)
    sub.add_argument("--to", dest="stop", type=float, required=True)
    sub.add_argument("--vsg", type=float, default=0.45)
    sub.add_argument("--preset-start", dest="preset_start", action="store_true",
                     help="also v1 and v2 against signal ground one period after ready")
    settling(sub, "the output, so its ringing need not be waited out")

    sub = command("thd", measure_thd, "harmonic distortion over whole periods")
    sub.add_argument("--from", dest="start", type=float, required=True)
    sub.add_argument("--f0", type=positive, default=40e3)
    sub.add_argument("--periods", type=positive_count, default=4)
    settling(sub, "the harmonics, so the window may start soon after ready")

    sub = command("settling", measure_settling, "step settling from ready")
    sub.add_argument("--band", type=positive, default=0.002)
    sub.add_argument("--final-span", dest="final_span", type=positive, default=1e-6)
    sub.add_argument("--final-from", dest="final_from", type=positive,
                     help="take the final value from a fit of the slow mode from this time to the end")

    command("wakeup", measure_wakeup, "wake time and errors against a reference in preset")

    sub = command("window", measure_window, "span in which the output holds its sampled value, from the clk edges")
    sub.add_argument("--from", dest="start", type=float, required=True)
    sub.add_argument("--to", dest="stop", type=float, required=True)
    sub.add_argument("--band", type=positive, default=0.25e-3)
    sub.add_argument("--levels", nargs="+", default=["low", "high"])

    sub = command("adc", measure_adc, "the adc's read error and its shift of the held output, loaded against unloaded")
    sub.add_argument("--from", dest="start", type=float, required=True)
    sub.add_argument("--to", dest="stop", type=float)
    sub.add_argument("--final-span", dest="final_span", type=positive, default=1e-6)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    return report(f"measure {arguments.command}", lambda: arguments.measure(arguments))


if __name__ == "__main__":
    sys.exit(main())
