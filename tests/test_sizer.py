import copy
import math
import re
from pathlib import Path

import numpy as np
import pytest

from coobiq import process, sizer
from netlist_lines import device_lines, micron

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
EVOLUTION = {key: sizer.load_targets()["evolution"][key] for key in ("population", "crossover", "scale")}


@pytest.fixture(scope="module")
def chosen():
    sizing, result, targets = sizer.run(seed=1)
    return sizing, result, targets


@pytest.fixture(scope="module")
def proc():
    return process.load(corners=sizer.CORNERS)


# differential evolution

def test_evolution_settings():
    assert EVOLUTION == {"population": 10, "crossover": 0.9, "scale": 0.85}


def test_finds_shifted_sphere_minimum():
    shift = np.array([1.5, -2.0, 0.5, 3.0])
    result = sizer.differential_evolution(lambda x: float(np.sum((x - shift) ** 2)), [-5] * 4, [5] * 4,
                                          generations=300, seed=1, **EVOLUTION)
    assert np.allclose(result.x, shift, atol=1e-4)
    assert result.cost < 1e-7


def test_finds_rosenbrock_minimum():
    def rosenbrock(x):
        return float(100 * (x[1] - x[0] ** 2) ** 2 + (1 - x[0]) ** 2)

    result = sizer.differential_evolution(rosenbrock, [-2, -1], [2, 3], generations=600, seed=1, **EVOLUTION)
    assert np.allclose(result.x, [1.0, 1.0], atol=1e-3)


def test_rejected_trials_never_enter_the_population():
    # minimum of the sphere on the half-space x0 + x1 >= 1 is 0.5 at (0.5, 0.5, 0, 0)
    seen = []

    def cost(x):
        if x[0] + x[1] < 1:
            raise sizer.Rejected("half-space")
        seen.append(x.copy())
        return float(np.sum(x**2))

    result = sizer.differential_evolution(cost, [-2] * 4, [2] * 4, generations=400, seed=1, **EVOLUTION)
    assert result.x[0] + result.x[1] >= 1
    assert result.cost == pytest.approx(0.5, abs=2e-3)
    assert np.allclose(result.x, [0.5, 0.5, 0, 0], atol=0.05)
    assert result.rejections["half-space"] > 0
    assert all(x[0] + x[1] >= 1 for x in seen)


def test_same_seed_same_result_other_seed_other_path():
    def cost(x):
        return float(np.sum(np.abs(x - 0.3)))

    first = sizer.differential_evolution(cost, [-1] * 3, [1] * 3, generations=50, seed=7, **EVOLUTION)
    again = sizer.differential_evolution(cost, [-1] * 3, [1] * 3, generations=50, seed=7, **EVOLUTION)
    other = sizer.differential_evolution(cost, [-1] * 3, [1] * 3, generations=50, seed=8, **EVOLUTION)
    assert np.array_equal(first.x, again.x)
    assert not np.array_equal(first.x, other.x)


def test_no_starting_point_fails_naming_the_range():
    def cost(x):
        raise sizer.Rejected("dc gain")

    with pytest.raises(sizer.SizerError, match=r"0 of 10 starting points.*dc gain \(500\)"):
        sizer.differential_evolution(cost, [0, 0], [1, 1], start_draws=500, **EVOLUTION)


# design equations against a hand sizing

def read_case(path):
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"(\w+) = ([-+0-9.eE]+)", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def test_area_matches_hand_sizing(proc):
    hand = read_case(CASES / "ota_hand_sizing.txt")
    assert len(hand) == 29, "hand sizing case is incomplete or did not parse"

    # the hand sheet must use the project's own process parameters
    for kind, length, name in (("pmos", 1.0, "kp"), ("nmos", 2.0, "kp"), ("nmos", 2.0, "vt"),
                               ("nmos", 1.0, "kp"), ("nmos", 1.0, "vt")):
        value = getattr(proc.device("tt", kind, length), name)
        assert value == pytest.approx(hand[f"{name}_{kind}_{length:g}"], rel=1e-5)

    targets = sizer.load_targets()
    targets["lengths_um"] = {name: hand[f"l_{name}"] for name in sizer.TRANSISTORS}
    targets["operating"]["iref"] = hand["iref"]
    x = [0.8e-12, hand["i5"], hand["i7"], hand["vov7"], hand["vov3"], hand["vov1"], hand["vgs6_shift"], 1.0]
    raw = sizer.widths_from_variables(x, targets, proc)
    # the hand sheet rounds every device to fingers of at most 10 um
    layout = dict(targets["layout"], finger_width_max_um=10.0)
    widths = {name: sizer.round_width(raw[name], layout)[0] for name in sizer.TRANSISTORS}
    for name in sizer.TRANSISTORS:
        assert widths[name] == pytest.approx(hand[f"w_{name}"], abs=1e-6), name
    area = sum(widths[name] * targets["lengths_um"][name] for name in sizer.TRANSISTORS)
    assert area == pytest.approx(hand["area_um2"], abs=1e-6)


def test_rounding_puts_every_finger_on_the_grid():
    layout = {"grid_um": 0.01, "finger_width_max_um": 10.0}
    assert sizer.round_width(60.414, layout) == (60.41, 7)
    assert sizer.round_width(17.874, layout) == (17.88, 2)
    assert sizer.round_width(10.0, layout) == (10.0, 1)
    assert sizer.round_width(3.6678, layout) == (3.67, 1)


def test_passive_conversions_invert(proc):
    passives = proc.passives("tt")
    side = sizer.cmim_side_um(0.8e-12, passives)
    assert sizer.cmim_capacitance(side, passives) == pytest.approx(0.8e-12, rel=1e-9)
    assert side == pytest.approx(math.sqrt(0.8e-12 / 1.5e-15), rel=0.02)
    length = sizer.rppd_length_um(5000.0, passives)
    assert sizer.rppd_resistance(length, passives) == pytest.approx(5000.0, rel=1e-9)


# the chosen sizing

def test_gate_area_floors_are_ranges_not_penalties(chosen, proc):
    sizing, result, targets = chosen
    raised = copy.deepcopy(targets)
    raised["ranges"]["gate_area_input_um2"] = sizing.widths_um["xm1"] * sizing.lengths_um["xm1"] + 0.5
    with pytest.raises(sizer.Rejected, match="input gate area"):
        sizer.size(result.x, raised, proc)
    raised = copy.deepcopy(targets)
    raised["ranges"]["gate_area_mirror_um2"] = sizing.widths_um["xm3"] * sizing.lengths_um["xm3"] + 0.5
    with pytest.raises(sizer.Rejected, match="mirror gate area"):
        sizer.size(result.x, raised, proc)
    assert sizer.size(result.x, targets, proc).area_um2 == pytest.approx(sizing.area_um2)


def test_chosen_sizing_offset_sigma_within_budget(chosen, proc):
    sizing, _, _ = chosen
    assert sizing.offset_sigma <= 1.5e-3

    # again by hand from the kit coefficients, threshold terms only, which dominate
    avt_pmos, avt_nmos = proc.mismatch["avt_pmos"], proc.mismatch["avt_nmos"]
    figures = sizing.corners["tt"]
    pair = 2 * avt_pmos**2 / (sizing.widths_um["xm1"] * sizing.lengths_um["xm1"])
    mirror = 2 * avt_nmos**2 / (sizing.widths_um["xm3"] * sizing.lengths_um["xm3"]) * (figures["gm3"] / figures["gm1"]) ** 2
    assert math.sqrt(pair + mirror) == pytest.approx(sizing.offset_sigma, rel=0.02)
    assert sizing.widths_um["xm1"] * sizing.lengths_um["xm1"] >= 10.0
    assert sizing.widths_um["xm3"] * sizing.lengths_um["xm3"] >= 6.5


def test_chosen_sizing_meets_its_ranges(chosen):
    sizing, _, targets = chosen
    ranges = targets["ranges"]
    for corner, figures in sizing.corners.items():
        assert figures["gain_db"] >= ranges["gain_min_db"]
        assert figures["phase_margin"] >= ranges["phase_margin_min"][corner]
        assert min(figures["margins"].values()) >= 0.05

        # every output level of the operating-point check, with xm6 at the low end and xm7 at the high end
        for level in (0.25, 0.30, 0.45, 0.65):
            for name in ("xm1", "xm2", "xm4", "xm5", "xm6", "xm7"):
                assert f"{name}@{level:g}" in figures["margins"]
    typical = sizing.corners["tt"]
    assert typical["i5"] + typical["i7"] <= ranges["current_max"]


def test_chosen_sizing_meets_the_noise_and_derived_ranges(chosen, proc):
    sizing, _, targets = chosen
    derived = sizer.derived_ranges(targets, proc)
    for corner, figures in sizing.corners.items():
        assert figures["ugf"] >= derived["ugf_min"][corner]
        assert figures["noise_first"] <= figures["noise_first_max"]
        assert figures["noise_output"] <= figures["noise_output_max"]
        assert figures["noise_total"] <= targets["ranges"]["noise_total_max"] + 1e-12
    typical = sizing.corners["tt"]
    assert typical["i7"] >= derived["slew_min"] * (derived["adc_load_f"] + sizing.cc)


def test_trial_above_the_noise_range_is_rejected(chosen, proc):
    # the zero brought 10 % closer to the second pole raises Rz and the gain plateau above the zero;
    # every other range still holds, because noise is the last one checked
    _, result, targets = chosen
    trial = list(result.x)
    trial[sizer.VARIABLES.index("zero_ratio")] *= 0.9
    with pytest.raises(sizer.Rejected, match="^noise$"):
        sizer.size(trial, targets, proc)

    # and the chosen trial itself against a budget 15 uVrms tighter
    tight = copy.deepcopy(targets)
    tight["ranges"]["noise_total_max"] -= 15e-6
    with pytest.raises(sizer.Rejected, match="^noise$"):
        sizer.size(list(result.x), tight, proc)


def test_set_replaces_only_numbers_the_targets_hold():
    targets = sizer.override(sizer.load_targets(), ["adc.track_ns=40"])
    assert targets["adc"]["track_ns"] == 40.0
    with pytest.raises(sizer.SizerError, match="no number adc.track_time"):
        sizer.override(sizer.load_targets(), ["adc.track_time=40"])
    with pytest.raises(sizer.SizerError, match="is not a number"):
        sizer.override(sizer.load_targets(), ["adc.track_ns=long"])


def test_saturation_margins_use_the_kit_vdss(chosen, proc):
    sizing, _, targets = chosen
    figures = sizer.corner_figures(sizing.widths_um, targets, proc, "ss_hot", sizing.cc)
    device = proc.device("ss_hot", "nmos", sizing.lengths_um["xm6"])
    level = 0.25
    drop = figures["drop_second"]
    overdrive, _ = sizer.second_stage_level(level, figures["vdd"], proc.vds, device, figures["i7"],
                                            sizing.widths_um["xm6"] / sizing.lengths_um["xm6"],
                                            figures["vgs6"] - device.vt, proc.device("ss_hot", "pmos", 1.0),
                                            figures["vsg8"] - proc.device("ss_hot", "pmos", 1.0).vt, drop)
    expected = level - drop - device.vdss(overdrive, level - drop)
    assert figures["margins"]["xm6@0.25"] == pytest.approx(expected, abs=1e-9)
    assert device.vdss(overdrive, level - drop) != pytest.approx(max(overdrive, 0.1), abs=1e-3)


def test_saturation_ranges_reject_not_penalise(chosen, proc):
    sizing, result, targets = chosen
    raised = copy.deepcopy(targets)
    worst = min(sizing.corners["ss_hot"]["margins"]["xm6@0.25"], sizing.corners["ff_hot"]["margins"]["xm6@0.25"])
    raised["ranges"]["saturation_allowance"]["xm6"] = worst - raised["ranges"]["saturation_margin"] + 1e-3
    with pytest.raises(sizer.Rejected, match=r"xm6@0\.25 saturation"):
        sizer.size(result.x, raised, proc)


def test_chosen_sizing_fingers_suit_the_layout(chosen):
    sizing, _, targets = chosen
    widths, fingers = sizing.widths_um, sizing.fingers
    assert fingers["xm1"] % 4 == 0 and fingers["xm2"] % 4 == 0
    assert fingers["xm3"] % 2 == 0 and fingers["xm4"] % 2 == 0
    limits = targets["layout"]["finger_width_limit_um"]
    for name in sizer.TRANSISTORS:
        finger = widths[name] / fingers[name]
        assert finger <= limits.get(name, targets["layout"]["finger_width_max_um"]) + 1e-9, name
        assert abs(finger * 100 - round(finger * 100)) < 1e-6, name

    # xm5, xm7 and xm8 repeat one unit finger, so the currents follow the finger counts
    unit = widths["xm8"] / fingers["xm8"]
    for name in ("xm5", "xm7"):
        assert widths[name] == pytest.approx(fingers[name] * unit, abs=1e-9), name
    typical = sizing.corners["tt"]
    assert typical["i5"] == pytest.approx(10e-6 * fingers["xm5"] / fingers["xm8"], rel=1e-9)
    assert typical["i7"] == pytest.approx(10e-6 * fingers["xm7"] / fingers["xm8"], rel=1e-9)


def test_round_width_keeps_finger_multiples():
    layout = {"grid_um": 0.01, "finger_width_max_um": 10.0}
    assert sizer.round_width(26.5, layout, 4) == (26.48, 4)
    assert sizer.round_width(41.0, layout, 4) == (40.96, 8)
    assert sizer.round_width(8.85, layout, 2) == (8.84, 2)
    assert sizer.round_width(21.0, layout, 2) == (21.0, 4)


# the netlist

def netlist_sizing(ota_path, bias_path):
    devices = device_lines(ota_path, {"xm1", "xm2", "xm3", "xm4", "xm5", "xm6", "xm7", "xm9", "xm10", "xcc", "xrz"})
    devices.update(device_lines(bias_path, {"xm8"}))
    missing = {"xm1", "xm2", "xm3", "xm4", "xm5", "xm6", "xm7", "xm8", "xm9", "xm10", "xcc", "xrz"} - devices.keys()
    assert not missing, f"netlist lacks {sorted(missing)}"
    table = {}
    for name, parameters in devices.items():
        entry = {key: micron(parameters[key]) for key in ("w", "l")}
        if "ng" in parameters:
            entry["ng"] = int(parameters["ng"])
        table[name] = entry
    return table


def sizer_table(sizing, targets):
    table = {name: {"w": sizing.widths_um[name], "l": sizing.lengths_um[name], "ng": sizing.fingers[name]}
             for name in sizer.TRANSISTORS}
    for name, switch in (("xm9", targets["switches"]["first"]), ("xm10", targets["switches"]["second"])):
        table[name] = {"w": switch["w_um"], "l": switch["l_um"], "ng": switch["ng"]}
    table["xcc"] = {"w": sizing.cc_side_um, "l": sizing.cc_side_um}
    table["xrz"] = {"w": process.load().rppd_width_um, "l": sizing.rz_length_um}
    return table


def differences(netlist, expected):
    found = []
    for name, entry in expected.items():
        for key, value in entry.items():
            if not math.isclose(netlist[name].get(key, math.nan), value, rel_tol=0, abs_tol=1e-6):
                found.append(f"{name} {key}: netlist {netlist[name].get(key)} sizer {value}")
    return found


def test_netlist_carries_the_chosen_sizing(chosen):
    sizing, _, targets = chosen
    netlist = netlist_sizing(ROOT / "circuits" / "ota.spice", ROOT / "circuits" / "bias.spice")
    assert differences(netlist, sizer_table(sizing, targets)) == []


def test_netlist_check_catches_a_changed_width(chosen, tmp_path):
    sizing, _, targets = chosen
    text = (ROOT / "circuits" / "ota.spice").read_text()
    width = f"w={sizing.widths_um['xm6']:g}u"
    assert width in text
    changed = tmp_path / "ota.spice"
    changed.write_text(text.replace(width, f"w={sizing.widths_um['xm6'] + 0.01:g}u"))
    netlist = netlist_sizing(changed, ROOT / "circuits" / "bias.spice")
    assert differences(netlist, sizer_table(sizing, targets)) == [
        f"xm6 w: netlist {sizing.widths_um['xm6'] + 0.01:g} sizer {sizing.widths_um['xm6']}"]
