import math
import timeit
import tomllib
from pathlib import Path

import numpy as np
import pytest

from coobiq import ota_noise, process, sizer
from coobiq.model import FilterModel, Ota, read_loop
from coobiq.process import DeviceNoise
from netlist_lines import device_lines, micron

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")

# well-separated poles, so that the gain levels off between the zero and the output pole
FIGURES = {"gm1": 2e-4, "gm3": 1.7e-4, "gm6": 1.1e-2, "gm6_effective": 1e-2, "degeneration": 1.1, "gain1": 50.0,
           "gain2": 15.0, "c1": 20e-15, "cc": 1e-12, "rz": 5e3, "c_mirror": 10e-15, "c_output": 50e-15,
           "gm5": 3e-4, "gm7": 9e-4, "gm8": 1.1e-4, "c_bias": 0.5e-12, "temperature": 300.15}
WIDTHS = {"xm1": 26.48, "xm2": 26.48, "xm3": 8.84, "xm4": 8.84, "xm5": 18.9, "xm6": 31.56, "xm7": 60.48, "xm8": 7.56}
LENGTHS = {"xm1": 1.0, "xm2": 1.0, "xm3": 2.0, "xm4": 2.0, "xm5": 1.0, "xm6": 1.0, "xm7": 1.0, "xm8": 1.0}
NOISE = {"nmos": DeviceNoise(2.5e-10, 0.75), "pmos": DeviceNoise(6e-10, 1.38)}


@pytest.fixture(scope="module")
def proc():
    return process.load(corners=CORNERS)


@pytest.fixture(scope="module")
def synthetic():
    return ota_noise.ota_noise(FIGURES, WIDTHS, LENGTHS, NOISE)


def at(result, frequency):
    return int(np.argmin(np.abs(np.log(result.frequency_hz / frequency))))


# kit coefficients

def test_flicker_keys_load_and_lie_in_range(proc):
    for corner in CORNERS:
        for kind in process.DEVICES:
            device = proc.noise(corner, kind)
            assert process.LIMITS["flicker"][0] <= device.flicker <= process.LIMITS["flicker"][1]
            assert 0.5 < device.gamma < 2.0
        # pmos flicker is the larger in sg13_lv, and both rise from cold to hot on the slow models
        assert proc.noise(corner, "pmos").flicker > proc.noise(corner, "nmos").flicker
    for kind in process.DEVICES:
        assert proc.noise("ss_hot", kind).flicker > proc.noise("ss_cold", kind).flicker


# ota equations

def test_dc_gain_is_the_product_of_the_stage_gains(synthetic):
    assert abs(synthetic.open_loop[0]) == pytest.approx(FIGURES["gain1"] * FIGURES["gain2"], rel=1e-3)
    assert synthetic.open_loop[0].real > 0


def test_gain_levels_off_above_the_zero(synthetic):
    plateau = FIGURES["gm1"] * (FIGURES["rz"] - 1 / FIGURES["gm6_effective"])
    zero = 1 / (2 * math.pi * FIGURES["cc"] * (FIGURES["rz"] - 1 / FIGURES["gm6_effective"]))
    for factor in (3, 4, 6):
        assert abs(synthetic.open_loop[at(synthetic, factor * zero)]) == pytest.approx(plateau, rel=0.05)

    # a single pole would have fallen by half over the same span
    assert abs(synthetic.open_loop[at(synthetic, 6 * zero)]) / abs(synthetic.open_loop[at(synthetic, 3 * zero)]) > 0.9


def test_larger_pair_area_lowers_flicker_as_one_over_area(synthetic):
    wider = dict(WIDTHS, xm1=2 * WIDTHS["xm1"], xm2=2 * WIDTHS["xm2"])
    result = ota_noise.ota_noise(FIGURES, wider, LENGTHS, NOISE)
    assert np.allclose(result.terms["pair flicker"], synthetic.terms["pair flicker"] / 2, rtol=1e-12)
    assert result.density_v2[0] < synthetic.density_v2[0]


def test_lower_rz_lowers_the_wideband_noise(synthetic):
    # a lower plateau refers the output's noise to the input with more gain, but the loop then holds
    # less of it, so the filter sees less of the white noise that folds from above the zero
    result = ota_noise.ota_noise(dict(FIGURES, rz=FIGURES["rz"] / 2), WIDTHS, LENGTHS, NOISE)
    prepared = ota_noise.FilterNoise(Ota(input_cap_f=100e-15), 50e-15, ota_noise.FCLK_HZ, 300.15)

    def white(estimate):
        density = sum(power for name, power in estimate.terms.items() if name.endswith("thermal"))
        return prepared(density, estimate.open_loop).ota_vrms

    def held_rz(estimate):
        return estimate.terms["rz thermal"][at(estimate, 100e6)] * abs(estimate.open_loop[at(estimate, 100e6)]) ** 2

    assert white(result) < 0.9 * white(synthetic)
    assert held_rz(result) < held_rz(synthetic)
    assert prepared(result.density_v2, result.open_loop).ota_vrms \
        < prepared(synthetic.density_v2, synthetic.open_loop).ota_vrms


# filter mapping

@pytest.mark.parametrize("points", [2001, 401])
def test_split_agrees_with_the_model(synthetic, points):
    ota = Ota(dc_gain=abs(synthetic.open_loop[0]), gbw_hz=30e6, slew_v_per_s=10e6, input_cap_f=100e-15,
              noise_frequency_hz=synthetic.frequency_hz, noise_v_per_rthz=np.sqrt(synthetic.density_v2),
              gain_frequency_hz=synthetic.frequency_hz, open_loop_gain=synthetic.open_loop)
    model = FilterModel(read_loop(ota_noise.BIQUAD), ota, 50e-15, 5e6, transfer_time_s=94e-9, temperature_k=300.15)
    expected = model.noise(points=points)

    prepared = ota_noise.FilterNoise(ota, 50e-15, 5e6, 300.15, transfer_time_s=94e-9, points=points)
    split = ota_noise.filter_noise(synthetic.density_v2, synthetic.open_loop, prepared)
    assert split.ota_vrms == pytest.approx(expected["ota_vrms"], rel=1e-6)
    assert split.ktc_vrms == pytest.approx(expected["ktc_vrms"], rel=1e-6)
    assert split.total_vrms == pytest.approx(expected["total_vrms"], rel=1e-6)
    assert min(split.first_vrms, split.second_vrms, split.hold_vrms) > 0


def test_one_call_costs_well_under_50_ms(synthetic):
    prepared = ota_noise.FilterNoise(Ota(input_cap_f=100e-15), 50e-15, ota_noise.FCLK_HZ, 300.15)
    seconds = min(timeit.repeat(lambda: prepared(synthetic.density_v2, synthetic.open_loop), number=3, repeat=5)) / 3
    assert seconds < 0.05


def test_grid_mismatch_fails(synthetic):
    prepared = ota_noise.FilterNoise(Ota(), 50e-15, ota_noise.FCLK_HZ, 300.15)
    with pytest.raises(ota_noise.OtaNoiseError, match="grids"):
        prepared(synthetic.density_v2[:-1], synthetic.open_loop)


# today's sizing against the model bench

def netlist_devices(path, names):
    found = {name: {key: micron(parameters[key]) for key in ("w", "l")}
             for name, parameters in device_lines(path, names).items()}
    missing = set(names) - found.keys()
    assert not missing, f"{path} lacks {sorted(missing)}"
    return found


@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
def test_estimate_for_todays_sizing_matches_the_bench(proc, corner):
    bench = tomllib.loads((CASES / "ota_noise_bench.toml").read_text())[corner]
    devices = netlist_devices(ROOT / "circuits" / "ota.spice", set(sizer.TRANSISTORS) - {"xm8"} | {"xcc", "xrz"})
    devices.update(netlist_devices(ROOT / "circuits" / "bias.spice", {"xm8"}))
    widths = {name: devices[name]["w"] for name in sizer.TRANSISTORS}
    lengths = {name: devices[name]["l"] for name in sizer.TRANSISTORS}

    targets = sizer.load_targets()
    passives = proc.passives(corner)
    figures = sizer.corner_figures(widths, targets, proc, corner, sizer.cmim_capacitance(devices["xcc"]["w"], passives),
                                   rz=sizer.rppd_resistance(devices["xrz"]["l"], passives))
    estimate = ota_noise.corner_ota_noise(figures, widths, lengths, proc, corner)
    assert ota_noise.unit_capacitance(proc, corner) == pytest.approx(bench["unit_cap_f"], rel=1e-5)

    prepared = ota_noise.prepare_corner(proc, corner, bench["input_cap_f"], dc_gain=10 ** (bench["ota_gain_db"] / 20),
                                        gbw_hz=bench["gbw_hz"], transfer_time_s=bench["transfer_s"], points=2001)
    split = prepared(estimate.density_v2, estimate.open_loop)
    assert split.ktc_vrms * 1e6 == pytest.approx(bench["ktc_uvrms"], rel=1e-4)
    assert split.ota_vrms * 1e6 / bench["ota_uvrms"] == pytest.approx(bench["estimate_ratio"], abs=0.01)
