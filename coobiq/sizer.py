import argparse
import json
import math
import sys
import tomllib
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from coobiq import model, ota_noise, ota_ranges, process

TARGETS_PATH = Path(__file__).with_name("ota_targets.toml")
OUTPUT_PATH = Path("build/sizer/ota_sizing.json")
VARIABLES = ("cc", "i5", "i7", "vov7", "vov3", "vov1", "vgs6_shift", "zero_ratio")
TRANSISTORS = ("xm1", "xm2", "xm3", "xm4", "xm5", "xm6", "xm7", "xm8")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
NOISE_ORDER = ("ff_hot", "ss_hot", "tt", "ss_cold")
TABLES = ("operating", "load", "switches", "lengths_um", "layout", "variables", "ranges", "filter", "adc", "noise",
          "evolution")


class SizerError(RuntimeError):
    pass


class Rejected(Exception):
    def __init__(self, reason):
        super().__init__(reason)
        self.reason = reason


# differential evolution

@dataclass
class Result:
    x: np.ndarray
    cost: float
    evaluations: int
    rejections: Counter = field(default_factory=Counter)


def differential_evolution(cost, lower, upper, population=10, crossover=1.0, scale=0.85,
                           generations=200, seed=1, start_draws=20000):
    # cost returns a float, or raises Rejected for a trial that leaves a range
    lower, upper = np.asarray(lower, float), np.asarray(upper, float)
    if lower.shape != upper.shape or np.any(upper <= lower):
        raise SizerError("variable bounds are empty or mismatched")
    if population < 4:
        raise SizerError("differential evolution needs a population of at least 4")
    dimension = lower.size
    generator = np.random.default_rng(seed)
    rejections = Counter()
    evaluations = 0

    def evaluate(unit):
        nonlocal evaluations
        evaluations += 1
        try:
            return float(cost(lower + unit * (upper - lower)))
        except Rejected as rejection:
            rejections[rejection.reason] += 1
            return None

    # starting population drawn uniformly within the bounds, keeping only members inside every range
    members, costs = [], []
    for _ in range(start_draws):
        unit = generator.random(dimension)
        value = evaluate(unit)
        if value is not None:
            members.append(unit)
            costs.append(value)
            if len(members) == population:
                break
    if len(members) < population:
        common = ", ".join(f"{reason} ({count})" for reason, count in rejections.most_common(3))
        raise SizerError(f"found {len(members)} of {population} starting points in {start_draws} draws; "
                         f"most frequent rejections: {common}")
    members, costs = np.array(members), np.array(costs)

    for _ in range(generations):
        for target in range(population):
            others = [index for index in range(population) if index != target]
            first, second, third = generator.choice(others, 3, replace=False)
            mutant = members[first] + scale * (members[second] - members[third])
            take = generator.random(dimension) <= crossover
            take[generator.integers(dimension)] = True
            trial = np.where(take, mutant, members[target])

            # a trial outside the bounds or any range is dropped, never repaired or penalised
            if np.any(trial < 0.0) or np.any(trial > 1.0):
                rejections["variable bounds"] += 1
                continue
            value = evaluate(trial)
            if value is not None and value <= costs[target]:
                members[target], costs[target] = trial, value

    best = int(np.argmin(costs))
    return Result(lower + members[best] * (upper - lower), float(costs[best]), evaluations, rejections)


# targets and passives

def load_targets(path=TARGETS_PATH):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise SizerError(f"{path}: cannot read the targets ({error.strerror})") from error
    except tomllib.TOMLDecodeError as error:
        raise SizerError(f"{path}: garbled line: {error}") from error
    for table in TABLES:
        if table not in data:
            raise SizerError(f"{path}: missing table [{table}]")
    for name in VARIABLES:
        bounds = data["variables"].get(name)
        if not (isinstance(bounds, list) and len(bounds) == 2 and bounds[0] < bounds[1]):
            raise SizerError(f"{path}: variables.{name} must be [low, high]")
    for name in TRANSISTORS:
        if name not in data["lengths_um"]:
            raise SizerError(f"{path}: lengths_um.{name} is missing")
    for table, key in (("operating", "saturation_levels"), ("layout", "finger_multiple"),
                       ("layout", "bias_master_fingers"), ("ranges", "saturation_allowance")):
        if key not in data[table]:
            raise SizerError(f"{path}: {table}.{key} is missing")
    if "default" not in data["ranges"]["saturation_allowance"]:
        raise SizerError(f"{path}: ranges.saturation_allowance needs a default")
    return data


def round_width(width_um, layout, multiple=1):
    # every finger lands on the layout grid, and the finger count is a multiple of the array's step
    fingers = multiple * max(1, math.ceil(width_um / (multiple * layout["finger_width_max_um"]) - 1e-9))
    step = layout["grid_um"] * fingers
    return round(max(1, round(width_um / step)) * step, 6), fingers


def round_sources(raw, layout):
    # xm5, xm7 and xm8 repeat one unit finger, so their currents follow the finger counts exactly
    master = layout["bias_master_fingers"]
    unit = round(max(1, round(raw["xm8"] / master / layout["grid_um"])) * layout["grid_um"], 6)
    if unit > layout["finger_width_max_um"]:
        raise Rejected("current source finger")
    counts = {"xm8": master, "xm5": max(1, round(raw["xm5"] / unit)), "xm7": max(1, round(raw["xm7"] / unit))}
    return {name: (round(count * unit, 6), count) for name, count in counts.items()}


def cmim_side_um(capacitance, passives):
    area, perimeter = passives["cmim_area"] * 1e-12, passives["cmim_perimeter"] * 1e-6
    return (-4 * perimeter + math.sqrt(16 * perimeter**2 + 4 * area * capacitance)) / (2 * area)


def cmim_capacitance(side_um, passives):
    return passives["cmim_area"] * 1e-12 * side_um**2 + 4 * passives["cmim_perimeter"] * 1e-6 * side_um


def rppd_length_um(resistance, passives):
    return (resistance - passives["rppd_ends"]) * passives["rppd_width_um"] / passives["rppd_sheet"]


def rppd_resistance(length_um, passives):
    return passives["rppd_ends"] + passives["rppd_sheet"] * length_um / passives["rppd_width_um"]


# design equations

def widths_from_variables(x, targets, proc):
    # eqs. 6, 7, 10 to 15 and 18 to 20 at typical; eq. 5 and the rest are checked as ranges
    _, i5, i7, vov7, vov3, vov1, vgs6_shift, _ = x[:len(VARIABLES)]
    lengths = targets["lengths_um"]
    iref = targets["operating"]["iref"]

    def typical(kind, name):
        return proc.device("tt", kind, lengths[name])

    ratio7 = 2 * i7 / (typical("pmos", "xm7").kp * vov7**2)
    ratio5 = ratio7 * i5 / i7
    ratio8 = ratio7 * iref / i7
    ratio1 = 2 * (i5 / 2) / (typical("pmos", "xm1").kp * vov1**2)
    ratio3 = 2 * (i5 / 2) / (typical("nmos", "xm3").kp * vov3**2)

    # the first-stage output rests at xm6's gate voltage, set a little above xm3's to give xm4 room
    vov6 = typical("nmos", "xm3").vt + vov3 + vgs6_shift - typical("nmos", "xm6").vt
    if vov6 <= 0:
        raise Rejected("vov6 range")
    ratio6 = 2 * i7 / (typical("nmos", "xm6").kp * vov6**2)

    ratios = {"xm1": ratio1, "xm2": ratio1, "xm3": ratio3, "xm4": ratio3,
              "xm5": ratio5, "xm6": ratio6, "xm7": ratio7, "xm8": ratio8}
    return {name: ratios[name] * lengths[name] for name in TRANSISTORS}


def loop_response(gbw, p2, mirror_pole, zero=None, p3=None):
    # unity-gain frequency and phase margin of the Miller OTA in unity feedback
    def factors(frequency):
        magnitude = gbw / frequency / math.hypot(1, frequency / p2)
        phase = 90 - math.degrees(math.atan(frequency / p2))
        magnitude *= math.hypot(1, frequency / (2 * mirror_pole)) / math.hypot(1, frequency / mirror_pole)
        phase -= math.degrees(math.atan(frequency / mirror_pole) - math.atan(frequency / (2 * mirror_pole)))
        if zero is not None:
            magnitude *= math.hypot(1, frequency / zero)
            phase += math.degrees(math.atan(frequency / zero))
        if p3 is not None:
            magnitude /= math.hypot(1, frequency / p3)
            phase -= math.degrees(math.atan(frequency / p3))
        return magnitude, phase

    low, high = gbw * 1e-3, gbw * 1e2
    for _ in range(80):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if factors(middle)[0] > 1 else (low, middle)
    ugf = math.sqrt(low * high)
    return ugf, factors(ugf)[1]


def drain_integral(device, overdrive, start, stop, steps=8):
    # log of the current ratio between two drain voltages at one gate voltage, trapezoids over gds/ID
    voltages = np.linspace(start, stop, steps + 1)
    values = device.gds_per_id(overdrive, voltages)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(voltages)))


def second_stage_level(output, vdd, fit_vds, n6, i7, ratio6, vov6, p7, vov8, drop_second):
    # xm7's current follows its drain against xm8's diode, and xm6 needs more gate as its drain falls;
    # both shift the first-stage output, which is xm4's drain
    current = math.exp(drain_integral(p7, vov8, p7.vt + vov8, vdd - output))
    drain = math.exp(drain_integral(n6, vov6, fit_vds, output - drop_second))
    vov6_level = n6.overdrive(i7 * current / drain, ratio6)
    return vov6_level, n6.vt + vov6_level + drop_second


def corner_figures(widths_um, targets, proc, corner, cc, output=None, rz=None, levels=None):
    # currents follow the mirror ratios from IREF, node voltages the square law
    lengths = targets["lengths_um"]
    operating = targets["operating"]
    loads = targets["load"]
    vdd = proc.vdd(corner)
    iref = operating["iref"]
    output = operating["output_rest"] if output is None else output
    levels = operating["saturation_levels"] if levels is None else levels

    def device(kind, name):
        return proc.device(corner, kind, lengths[name])

    p1, n3, p5, n6 = device("pmos", "xm1"), device("nmos", "xm3"), device("pmos", "xm5"), device("nmos", "xm6")
    ratio = {name: widths_um[name] / lengths[name] for name in TRANSISTORS}

    vov8 = math.sqrt(2 * iref / (p5.kp * ratio["xm8"]))
    i5 = iref * ratio["xm5"] / ratio["xm8"]
    i7 = iref * ratio["xm7"] / ratio["xm8"]
    i1 = i5 / 2
    vov1 = math.sqrt(2 * i1 / (p1.kp * ratio["xm1"]))
    vov3 = math.sqrt(2 * i1 / (n3.kp * ratio["xm3"]))
    vov6 = math.sqrt(2 * i7 / (n6.kp * ratio["xm6"]))
    gm1, gm3, gm6 = 2 * i1 / vov1, 2 * i1 / vov3, 2 * i7 / vov6

    # node voltages and saturation voltages take the kit's own overdrive at each current, because the
    # square law misplaces VGS by 5 to 7 mV at the hot corners; gm keeps the square law
    kit8 = p5.overdrive(iref, ratio["xm8"])
    kit1 = p1.overdrive(i1, ratio["xm1"])
    kit3 = n3.overdrive(i1, ratio["xm3"])
    kit6 = n6.overdrive(i7, ratio["xm6"])
    vgs3, vgs6 = n3.vt + kit3, n6.vt + kit6

    # power-down switches: xm9 under the mirror sources, xm10 under xm6's source
    first, second = targets["switches"]["first"], targets["switches"]["second"]
    switch_first = proc.device(corner, "nmos", first["l_um"]).ron / (first["w_um"] * 1e-6)
    switch_second = proc.device(corner, "nmos", second["l_um"]).ron / (second["w_um"] * 1e-6)
    drop_first, drop_second = i5 * switch_first, i7 * switch_second

    # eqs. 16, 17 and 19: the stack from VDD through the tail and the pair at the input common mode
    vtail = operating["input_common_mode"] + p1.vt + kit1
    first_output = vgs6 + drop_second
    vsd5 = vdd - vtail
    vsd1 = vtail - vgs3 - drop_first
    vds4 = first_output - drop_first

    # saturation margins against the kit's vdss, at every output level the range asks for
    margins = {}
    for level in levels:
        vov6_level, first_level = second_stage_level(level, vdd, proc.vds, n6, i7, ratio["xm6"], kit6, p5, kit8,
                                                     drop_second)
        vds4_level = first_level - drop_first
        margins[f"xm5@{level:g}"] = vsd5 - p5.vdss(kit8, vsd5)
        margins[f"xm1@{level:g}"] = vsd1 - p1.vdss(kit1, vsd1)
        margins[f"xm2@{level:g}"] = vtail - first_level - p1.vdss(kit1, vtail - first_level)
        margins[f"xm4@{level:g}"] = vds4_level - n3.vdss(kit3, vds4_level)
        margins[f"xm6@{level:g}"] = level - drop_second - n6.vdss(vov6_level, level - drop_second)
        margins[f"xm7@{level:g}"] = vdd - level - p5.vdss(kit8, vdd - level)

    # eqs. 8, 9 and 15 with gds/ID read at each device's overdrive and drain voltage;
    # xm10 degenerates xm6 and raises its output resistance by the same factor
    degeneration = 1 + gm6 * switch_second
    gm6_effective = gm6 / degeneration
    gain1 = gm1 / (i1 * (p1.gds_per_id(vov1, vsd1) + n3.gds_per_id(vov3, vds4)))
    output_conductance = (n6.gds_per_id(vov6, output - drop_second) / degeneration
                          + p5.gds_per_id(vov8, vdd - output)) * i7
    gain2 = gm6_effective / output_conductance
    gbw = gm1 / (2 * math.pi * cc)

    # first-stage output node and the mirror node, whose pole has its zero at twice its frequency
    c1 = (n6.cgg * widths_um["xm6"] * lengths["xm6"] * 1e-12 + n3.cdd * widths_um["xm4"] * 1e-6
          + p1.cdd * widths_um["xm2"] * 1e-6 + loads["c1_wiring"])
    c_mirror = (2 * n3.cgg * widths_um["xm3"] * lengths["xm3"] * 1e-12
                + (n3.cdd * widths_um["xm3"] + p1.cdd * widths_um["xm1"]) * 1e-6)
    mirror_pole = gm3 / (2 * math.pi * c_mirror)

    # second pole, nulling zero and third pole with the preset load and with the integrating load
    # a negative zero lies in the right half plane and adds lag
    zero = p3 = None
    if rz is not None:
        if not math.isclose(rz, 1 / gm6_effective):
            zero = 1 / (2 * math.pi * cc * (rz - 1 / gm6_effective))
        p3 = 1 / (2 * math.pi * rz * c1)
    loops = {}
    for name in ("cl_stability", "cl_slew"):
        cl = loads[name] + (p5.cdd * widths_um["xm7"] + n6.cdd * widths_um["xm6"]) * 1e-6 + loads["cout_wiring"]
        p2 = gm6_effective * cc / (c1 * cl + cc * (c1 + cl)) / (2 * math.pi)
        loops[name] = (p2, *loop_response(gbw, p2, mirror_pole, zero, p3))
    p2, ugf, phase = loops["cl_stability"]
    _, ugf_light, phase_light = loops["cl_slew"]

    # eq. 10 generalised to unequal lengths: a difference between the first-stage output's rest level
    # and xm3's drain moves xm4's drain, and the first stage refers it back to the input
    systematic = (vds4 - vgs3) / gain1
    return {
        "vdd": vdd, "cc": cc, "rz": rz, "i5": i5, "i7": i7, "vsg8": p5.vt + kit8, "vgs3": vgs3, "vgs6": vgs6,
        "vov1": vov1, "vov3": vov3, "vov6": vov6, "vov7": vov8,
        "gm1": gm1, "gm3": gm3, "gm6": gm6, "gm6_effective": gm6_effective, "c1": c1,
        "drop_first": drop_first, "drop_second": drop_second,
        "gain1": gain1, "gain2": gain2, "gain_db": 20 * math.log10(gain1 * gain2),
        "gbw": gbw, "ugf": ugf, "ugf_light": ugf_light, "p2": p2, "mirror_pole": mirror_pole,
        "phase_margin": min(phase, phase_light),
        "slew": i5 / cc, "margins": margins, "systematic_offset": systematic,
        "gm5": 2 * i5 / vov8, "gm7": 2 * i7 / vov8, "gm8": 2 * iref / vov8, "degeneration": degeneration,
        "c_mirror": c_mirror,
        "c_output": (p5.cdd * widths_um["xm7"] + n6.cdd * widths_um["xm6"]) * 1e-6 + loads["cout_wiring"],
        "c_bias": (p5.cgg * sum(widths_um[name] for name in ("xm5", "xm7", "xm8")) * lengths["xm5"] * 1e-12
                   + p5.cdd * widths_um["xm8"] * 1e-6),
        "temperature": proc.corners[corner]["temp"] + 273.15,
    }


def offset_sigma(widths_um, lengths_um, proc, figures):
    # input-referred threshold and current-factor mismatch of the pair and of the mirror
    mismatch = proc.mismatch
    input_area = widths_um["xm1"] * lengths_um["xm1"]
    mirror_area = widths_um["xm3"] * lengths_um["xm3"]
    gm1, gm3 = figures["gm1"], figures["gm3"]
    current = figures["i5"] / 2
    variance = 2 * mismatch["avt_pmos"] ** 2 / input_area
    variance += 2 * mismatch["avt_nmos"] ** 2 / mirror_area * (gm3 / gm1) ** 2
    variance += 2 * mismatch["abeta_pmos"] ** 2 / input_area * (current / gm1) ** 2
    variance += 2 * mismatch["abeta_nmos"] ** 2 / mirror_area * (current / gm1) ** 2
    return math.sqrt(variance)


@dataclass
class Sizing:
    widths_um: dict
    fingers: dict
    lengths_um: dict
    cc: float
    cc_side_um: float
    rz: float
    rz_length_um: float
    area_um2: float
    corners: dict
    offset_sigma: float


def chosen_lengths(x, targets):
    # a length variable picks one of its swept lengths; xm4 follows xm3
    lengths = dict(targets["lengths_um"])
    for value, (name, choices) in zip(x[len(VARIABLES):], targets.get("length_choices_um", {}).items()):
        length = choices[min(int(value), len(choices) - 1)]
        lengths[name] = length
        if name == "xm3":
            lengths["xm4"] = length
    return lengths


def saturation_required(name, ranges):
    allowance = ranges["saturation_allowance"]
    return ranges["saturation_margin"] + allowance.get(name.split("@")[0], allowance["default"])


def derived_ranges(targets, proc):
    # bandwidth and slew from the filter's settling and the adc's drive, once a set of targets
    unit = ota_noise.unit_capacitance(proc, "tt")
    key = (json.dumps([targets["filter"], targets["adc"]], sort_keys=True), unit)
    if key not in _DERIVED:
        _DERIVED[key] = ota_ranges.derive(targets, unit)
    return _DERIVED[key]


def noise_budgets(targets, proc):
    reference = targets["noise"]["input_cap_f"]
    wiring = targets["filter"]["virtual_ground_wiring_f"]
    key = (str(proc.path), reference, tuple(wiring))
    if key not in _NOISE:
        loop = model.with_wiring(model.read_loop(ota_noise.BIQUAD), wiring)
        _NOISE[key] = {corner: ota_noise.prepare_corner(proc, corner, reference, loop=loop) for corner in CORNERS}
    return _NOISE[key]


_DERIVED = {}
_NOISE = {}


def corner_noise(figures, widths, lengths, proc, corner, prepared, ranges):
    # the estimate reads low against the model bench by noise_estimate_ratio, so it is scaled up first
    estimate = ota_noise.corner_ota_noise(figures, widths, lengths, proc, corner)
    split = ota_noise.filter_noise(estimate.density_v2, estimate.open_loop, prepared)
    ratio = ranges["noise_estimate_ratio"]
    first = split.first_vrms / ratio
    output = math.hypot(split.second_vrms, split.hold_vrms) / ratio
    allowed = ranges["noise_total_max"] ** 2 - split.ktc_vrms ** 2
    if allowed <= 0:
        raise SizerError(f"kT/C alone reads {split.ktc_vrms * 1e6:.1f} uVrms at {corner}")
    share = ranges["noise_share_first"]
    return {
        "noise_first": first, "noise_output": output, "noise_ktc": split.ktc_vrms,
        "noise_total": math.sqrt(first ** 2 + output ** 2 + split.ktc_vrms ** 2),
        "noise_first_max": math.sqrt(share * allowed), "noise_output_max": math.sqrt((1 - share) * allowed),
    }


def size(x, targets, proc):
    derived = derived_ranges(targets, proc)
    lengths = chosen_lengths(x, targets)
    targets = dict(targets, lengths_um=lengths)
    layout = targets["layout"]
    ranges = targets["ranges"]
    loads = targets["load"]
    operating = targets["operating"]

    raw = widths_from_variables(x, targets, proc)
    rounded = round_sources(raw, layout)
    for name in ("xm1", "xm2", "xm3", "xm4", "xm6"):
        limit = layout.get("finger_width_limit_um", {}).get(name, layout["finger_width_max_um"])
        rounded[name] = round_width(raw[name], dict(layout, finger_width_max_um=limit),
                                    layout["finger_multiple"].get(name, 1))
    widths = {name: rounded[name][0] for name in TRANSISTORS}
    fingers = {name: rounded[name][1] for name in TRANSISTORS}
    for name in TRANSISTORS:
        if not layout["width_min_um"] <= widths[name] <= layout["width_max_um"]:
            raise Rejected(f"{name} width")

    # gate-area floors for offset
    if widths["xm1"] * lengths["xm1"] < ranges["gate_area_input_um2"]:
        raise Rejected("input gate area")
    if widths["xm3"] * lengths["xm3"] < ranges["gate_area_mirror_um2"]:
        raise Rejected("mirror gate area")

    typical_passives = proc.passives("tt")
    side = round(cmim_side_um(x[0], typical_passives) / layout["grid_um"]) * layout["grid_um"]
    cc = cmim_capacitance(side, typical_passives)

    # nulling resistor puts the left-half-plane zero a chosen ratio above the typical second pole
    typical = corner_figures(widths, targets, proc, "tt", cc, levels=())
    zero = x[VARIABLES.index("zero_ratio")] * typical["p2"]
    rz_target = 1 / typical["gm6_effective"] + 1 / (2 * math.pi * zero * cc)
    rz_length = round(rppd_length_um(rz_target, typical_passives) / layout["grid_um"]) * layout["grid_um"]
    if rz_length < layout["resistor_length_min_um"]:
        raise Rejected("nulling resistor length")
    rz = rppd_resistance(rz_length, typical_passives)

    corners = {}
    for corner in CORNERS:
        passives = proc.passives(corner)
        figures = corner_figures(widths, targets, proc, corner, cmim_capacitance(side, passives),
                                 rz=rppd_resistance(rz_length, passives))
        for name, value in figures["margins"].items():
            if value < saturation_required(name, ranges):
                raise Rejected(f"{name} saturation")
        for name in ("vov1", "vov3", "vov6", "vov7"):
            if not ranges["overdrive_min"] <= figures[name] <= ranges["overdrive_max"]:
                raise Rejected(f"{name} range")
        if figures["gain_db"] < ranges["gain_min_db"]:
            raise Rejected("dc gain")
        if figures["ugf"] < derived["ugf_min"][corner] or figures["ugf_light"] > ranges["ugf_light_max"]:
            raise Rejected("unity-gain frequency")
        if figures["mirror_pole"] < ranges["mirror_pole_ratio_min"] * max(figures["ugf"], figures["ugf_light"]):
            raise Rejected("mirror pole")
        if figures["phase_margin"] < ranges["phase_margin_min"][corner]:
            raise Rejected("phase margin")
        if corner in ranges["swing_corners"]:
            for level in (operating["output_low"], operating["output_high"]):
                swing = corner_figures(widths, targets, proc, corner, figures["cc"], output=level, levels=())
                if swing["gain_db"] < ranges["swing_gain_min_db"]:
                    raise Rejected("gain at the output range ends")
        if abs(figures["systematic_offset"]) > ranges["systematic_offset_max"]:
            raise Rejected("systematic offset")
        corners[corner] = figures

    typical = corners["tt"]
    # eq. 5: slew current into the adc's load, and the tail against the Miller capacitor
    slew_min = derived["slew_min"]
    if typical["i7"] < slew_min * (derived["adc_load_f"] + cc) or typical["slew"] < slew_min:
        raise Rejected("slew rate")
    if typical["i5"] + typical["i7"] > ranges["current_max"]:
        raise Rejected("supply current")
    low, high = ranges["bias_vsg"]
    if not low <= typical["vsg8"] <= high:
        raise Rejected("bias master voltage")

    sigma = offset_sigma(widths, lengths, proc, typical)
    if sigma > ranges["offset_sigma_max"]:
        raise Rejected("offset sigma")

    # noise last, because it costs the most, and the hot corners first, where a trial fails it;
    # each ota against its own share of the row
    prepared = noise_budgets(targets, proc)
    for corner in NOISE_ORDER:
        figures = corners[corner]
        noise = corner_noise(figures, widths, lengths, proc, corner, prepared[corner], ranges)
        if noise["noise_first"] > noise["noise_first_max"] or noise["noise_output"] > noise["noise_output_max"]:
            raise Rejected("noise")
        figures.update(noise)

    # eq. 4: summed gate area of every transistor
    area = sum(widths[name] * lengths[name] for name in TRANSISTORS)
    return Sizing(widths, fingers, dict(lengths), cc, side, rz, rz_length, area, corners, sigma)


def override(targets, settings):
    # TABLE.KEY=VALUE pairs (keys may nest), each replacing a number that the targets already hold
    for setting in settings:
        name, _, value = setting.partition("=")
        *tables, key = name.split(".")
        table = targets
        for part in tables:
            table = table.get(part) if isinstance(table, dict) else None
        if not tables or not isinstance(table, dict) or not isinstance(table.get(key), (int, float)):
            raise SizerError(f"--set {setting}: the targets hold no number {name}")
        try:
            table[key] = int(value) if isinstance(table[key], int) else float(value)
        except ValueError as error:
            raise SizerError(f"--set {setting}: {value!r} is not a number") from error
    return targets


def run(seed=1, targets_path=TARGETS_PATH, process_path=process.DEFAULT_PATH, settings=()):
    targets = override(load_targets(targets_path), settings)
    proc = process.load(process_path, corners=CORNERS)
    for name in TRANSISTORS:
        proc.device("tt", "nmos", targets["lengths_um"][name])
    proc.device("tt", "nmos", targets["switches"]["second"]["l_um"])

    bounds = [targets["variables"][name] for name in VARIABLES]
    for name, choices in targets.get("length_choices_um", {}).items():
        for length in choices:
            proc.device("tt", "nmos", length)
        bounds.append([0.0, len(choices) - 1e-6])
    bounds = np.array(bounds, float)
    evolution = targets["evolution"]
    result = differential_evolution(
        lambda x: size(x, targets, proc).area_um2,
        bounds[:, 0], bounds[:, 1],
        population=evolution["population"], crossover=evolution["crossover"], scale=evolution["scale"],
        generations=evolution["generations"], seed=seed, start_draws=evolution["start_draws"],
    )
    return size(result.x, targets, proc), result, targets


def sizing_record(sizing, result, targets, seed):
    corners = {}
    for corner, figures in sizing.corners.items():
        corners[corner] = {key: value for key, value in figures.items() if key != "margins"}
        corners[corner]["margins"] = dict(figures["margins"])
    devices = {name: {"w_um": sizing.widths_um[name], "l_um": sizing.lengths_um[name], "ng": sizing.fingers[name]}
               for name in TRANSISTORS}
    return {
        "seed": seed,
        "area_um2": sizing.area_um2,
        "evaluations": result.evaluations,
        "variables": dict(zip(VARIABLES, map(float, result.x))),
        "devices": devices,
        "switches": targets["switches"],
        "miller_cap": {"farad": sizing.cc, "w_um": sizing.cc_side_um, "l_um": sizing.cc_side_um},
        "nulling_resistor": {"ohm": sizing.rz, "l_um": sizing.rz_length_um},
        "offset_sigma": sizing.offset_sigma,
        "corners": corners,
    }


def print_table(sizing, result, stream=sys.stdout):
    print(f"{'device':8s} {'W um':>8s} {'L um':>6s} {'ng':>3s} {'WL um2':>8s}", file=stream)
    for name in TRANSISTORS:
        width, length = sizing.widths_um[name], sizing.lengths_um[name]
        print(f"{name:8s} {width:8.2f} {length:6.2f} {sizing.fingers[name]:3d} {width * length:8.2f}", file=stream)
    print(f"cc       {sizing.cc * 1e15:8.1f} fF  cap_cmim {sizing.cc_side_um:.2f} x {sizing.cc_side_um:.2f} um", file=stream)
    print(f"rz       {sizing.rz:8.0f} ohm rppd l {sizing.rz_length_um:.2f} um", file=stream)
    print(f"area     {sizing.area_um2:8.2f} um2 after {result.evaluations} evaluations", file=stream)
    print(f"offset   {sizing.offset_sigma * 1e3:8.3f} mV sigma", file=stream)
    print(f"{'corner':8s} {'I5 uA':>6s} {'I7 uA':>6s} {'gain dB':>7s} {'UGF MHz':>7s} {'p2 MHz':>7s} {'PM deg':>6s} "
          f"{'worst margin':>14s} {'noise uVrms':>12s}", file=stream)
    for corner, figures in sizing.corners.items():
        worst = min(figures["margins"], key=figures["margins"].get)
        print(f"{corner:8s} {figures['i5'] * 1e6:6.1f} {figures['i7'] * 1e6:6.1f} {figures['gain_db']:7.1f} "
              f"{figures['ugf'] / 1e6:7.1f} {figures['p2'] / 1e6:7.1f} {figures['phase_margin']:6.1f} "
              f"{worst:>5s} {figures['margins'][worst] * 1e3:6.0f} mV {figures['noise_total'] * 1e6:8.1f}", file=stream)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the two-stage Miller OTA by differential evolution.")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--targets", type=Path, default=TARGETS_PATH)
    parser.add_argument("--process", type=Path, default=process.DEFAULT_PATH)
    parser.add_argument("--output", type=Path, default=OUTPUT_PATH)
    parser.add_argument("--set", dest="settings", action="append", default=[], metavar="TABLE.KEY=VALUE",
                        help="replace one number of the targets, for a sizing outside make size")
    arguments = parser.parse_args(argv)
    try:
        sizing, result, targets = run(arguments.seed, arguments.targets, arguments.process, arguments.settings)
    except (SizerError, process.ProcessFileError) as error:
        print(f"sizer: {error}", file=sys.stderr)
        return 1
    print_table(sizing, result)
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    record = sizing_record(sizing, result, targets, arguments.seed)
    arguments.output.write_text(json.dumps(record, indent=2) + "\n")
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
