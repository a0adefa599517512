import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from coobiq.model import (BOLTZMANN, FilterModel, ModelError, Ota, read_loop, settling_time, spice_value,
                          unit_mismatch)

ROOT = Path(__file__).resolve().parent.parent
BIQUAD = ROOT / "circuits" / "biquad.spice"
BANK = ROOT / "circuits" / "capbank.spice"
CASES = ROOT / "tests" / "cases"
UNIT = 50e-15
FCLK = 5e6
# vref less vsg, the level of an ota output in unity gain about signal ground
REFERENCE = -0.15


def plan_response(frequency, c1=5, c2=3, c3=5, c4=6, ca=32, cb=28):
    # the loop's z-domain transfer, worked out by hand from its charge equations
    z = np.exp(2j * np.pi * np.asarray(frequency) / FCLK)
    return c1 * c2 / z / (cb * ((ca + c4) - ca / z) * (1 - 1 / z) + c2 * c3 / z)


@pytest.fixture(scope="module")
def loop():
    return read_loop(BIQUAD)


def test_netlist_phasing(loop):
    caps = {cap.name: cap for cap in loop.caps}
    assert [(integrator.units, integrator.phase) for integrator in loop.integrators] == [(32, 2), (28, 1)]
    assert caps["c1"].left == {1: "input", 2: "ground"} and caps["c1"].sample_phase == 1
    assert caps["c2"].left == {1: "ground", 2: 0} and caps["c2"].integrator == 1
    assert caps["c3"].left == {1: "ground", 2: 1}
    assert caps["c4"].left == {1: "ground", 2: 0} and caps["c4"].transfer_phase == 2
    assert loop.output == 1


def test_ideal_otas_give_the_z_domain_response(loop):
    model = FilterModel(loop, Ota(), UNIT, FCLK)
    frequency = np.array([1.0, 25e3, 50e3, 100e3, 250e3, 500e3, 2e6])
    assert np.allclose(model.transfer(frequency), plan_response(frequency), rtol=1e-9, atol=1e-12)
    assert model.gain_db([50e3, 100e3, 500e3]) == pytest.approx([-0.19, -2.95, -27.90], abs=0.005)


def test_unit_counts_come_from_the_netlist(tmp_path):
    # a bank of the loop's own file, with four units of CB turned into dummies, comes first
    lines = BANK.read_text().splitlines(keepends=True)
    dropped = [k for k, line in enumerate(lines) if " CB_T CB_B cap_cmim" in line][:4]
    for k in dropped:
        lines[k] = lines[k].replace("CB_T CB_B", "VSS VSS")
    changed = tmp_path / "biquad.spice"
    changed.write_text(BIQUAD.read_text() + "\n" + "".join(lines))
    model = FilterModel(read_loop(changed), Ota(), UNIT, FCLK)
    frequency = np.array([50e3, 100e3])
    assert np.allclose(model.transfer(frequency), plan_response(frequency, cb=24), rtol=1e-9)
    assert not np.allclose(model.transfer(frequency), plan_response(frequency), rtol=1e-3)


def test_unit_counts_are_the_units_an_array_holds(tmp_path):
    # the generated bank's units, not the ratio set, give the count
    bank = tmp_path / "capbank.spice"
    lines = BANK.read_text().splitlines(keepends=True)
    last = max(k for k, line in enumerate(lines) if " CB_T CB_B cap_cmim" in line)
    bank.write_text("".join(lines[:last] + lines[last + 1:]))
    model = FilterModel(read_loop(BIQUAD, bank_path=bank), Ota(), UNIT, FCLK)
    frequency = np.array([50e3, 100e3])
    assert np.allclose(model.transfer(frequency), plan_response(frequency, cb=27), rtol=1e-9)


def test_planted_short_array_fault_moves_the_model(tmp_path):
    # a unit of C1 lost from the placement lowers the model's gain at 100 kHz by decibels
    for name in ("scripts/cap_arrays.py", "coobiq/__init__.py", "coobiq/capbank.py"):
        (tmp_path / name).parent.mkdir(exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    patch = ROOT / "tests" / "faults" / "cap_arrays_one_unit_short.patch"
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(patch)], check=True)
    bank = tmp_path / "capbank.spice"
    subprocess.run([sys.executable, str(tmp_path / "scripts" / "cap_arrays.py"), str(bank)], check=True)
    faulty = FilterModel(read_loop(BIQUAD, bank_path=bank), Ota(), UNIT, FCLK).gain_db(100e3)[0]
    assert faulty < FilterModel(read_loop(BIQUAD), Ota(), UNIT, FCLK).gain_db(100e3)[0] - 1.0


def test_extracted_bank_wiring_loads_the_integrators(tmp_path):
    # wiring capacitance of an extracted bank lands on the instance's nodes, a top plate's on its
    # integrator's virtual ground
    lines = BANK.read_text().splitlines(keepends=True)
    end = max(k for k, line in enumerate(lines) if line.lower().startswith(".ends"))
    wiring = ["Cw0 CA_T VSS 300f\n", "Cw1 CB_T C2_T 40f\n", "Cw2 C1_B C3_B 30f\n"]
    bank = tmp_path / "capbank.spice"
    bank.write_text("".join(lines[:end] + wiring + lines[end:]))
    parasitic = {integrator.inverting: integrator.parasitic_f for integrator in read_loop(BIQUAD, bank_path=bank).integrators}
    # on top of the biquad's own 15 fF estimates
    assert parasitic == pytest.approx({"n1": 315e-15, "n2": 55e-15}, rel=1e-9)
    assert all(integrator.parasitic_f == pytest.approx(15e-15) for integrator in read_loop(BIQUAD).integrators)
    broken = tmp_path / "broken.spice"
    broken.write_text("".join(lines[:end] + ["Cw0 CA_T inner 300f\n"] + lines[end:]))
    with pytest.raises(ModelError, match="wire Cw0 of capbank reaches an inner node"):
        read_loop(BIQUAD, bank_path=broken)


def test_bank_without_its_subcircuit_fails(tmp_path):
    with pytest.raises(ModelError, match="no subcircuit capbank"):
        read_loop(BIQUAD, bank_path=tmp_path / "absent.spice")
    changed = tmp_path / "biquad.spice"
    changed.write_text(BIQUAD.read_text().replace("r4 l4 VSS capbank", "r4 l4 capbank"))
    with pytest.raises(ModelError, match="13 ports, its instance 12 nodes"):
        read_loop(changed)


def test_finite_gain_lowers_dc_gain_as_one_over_a(loop):
    errors = [-FilterModel(loop, Ota(dc_gain=gain), UNIT, FCLK).gain_db(0.0)[0] for gain in (500.0, 1000.0, 2000.0)]
    assert errors[0] > errors[1] > errors[2] > 0
    assert errors[0] / errors[1] == pytest.approx(2, rel=0.02)
    assert errors[1] / errors[2] == pytest.approx(2, rel=0.02)


def test_slow_settling_moves_the_response(loop):
    fast = FilterModel(loop, Ota(gbw_hz=1e9), UNIT, FCLK).gain_db(100e3)[0]
    slow = FilterModel(loop, Ota(gbw_hz=2e6), UNIT, FCLK).gain_db(100e3)[0]
    assert fast == pytest.approx(-2.948, abs=0.002)
    assert abs(slow - fast) > 0.05


def test_slew_lengthens_the_step(loop):
    quick = FilterModel(loop, Ota(gbw_hz=30e6, slew_v_per_s=10e6), UNIT, FCLK)
    sluggish = FilterModel(loop, Ota(gbw_hz=30e6, slew_v_per_s=0.05e6), UNIT, FCLK)
    times, values = quick.step(0.2, 30e-6, REFERENCE)
    assert values[-1] == pytest.approx(0.2, abs=1e-4)
    assert settling_time(times, values, values[-1], 0.002) == pytest.approx(10.7e-6, abs=0.3e-6)
    late_times, late_values = sluggish.step(0.2, 30e-6, REFERENCE)
    assert settling_time(late_times, late_values, late_values[-1], 0.002) > settling_time(times, values, values[-1], 0.002)


def test_preset_holds_c2_at_signal_ground(loop):
    caps = {cap.name: cap for cap in loop.caps}
    assert caps["c2"].sample_phase == 2 and caps["c2"].preset == "ground"
    model = FilterModel(loop, Ota(), UNIT, FCLK)
    assert np.allclose(model.run(np.zeros(10), REFERENCE), 0.0, atol=1e-12)


def test_c2_sampling_the_ota_output_in_preset_starts_low(tmp_path):
    # c2 on V1, which sits at VREF while the ota is in unity gain: the first phase 1 puts
    # C2 (VSG - VREF) into CB, so V2 starts 3/28 of 150 mV low
    changed = tmp_path / "biquad.spice"
    changed.write_text(BIQUAD.read_text().replace("xs2a l2 a1 P2", "xs2a l2 V1 P2"))
    loop = read_loop(changed)
    assert {cap.name: cap.preset for cap in loop.caps}["c2"] == "reference"
    values = FilterModel(loop, Ota(), UNIT, FCLK).run(np.zeros(10), REFERENCE)
    assert values[0] == pytest.approx(REFERENCE * 3 / 28, rel=1e-9)
    assert values[1] == pytest.approx(REFERENCE * 3 / 28 * (1 - 5 * 3 / 28 / 38), rel=1e-6)


def test_a_plate_with_no_level_in_preset_fails(tmp_path):
    changed = tmp_path / "biquad.spice"
    changed.write_text(BIQUAD.read_text().replace("xpa1 a1 VSG presetd", "xpa1 a1 nowhere presetd"))
    with pytest.raises(ModelError, match="samples a1 in preset"):
        read_loop(changed)


def test_run_follows_the_input_sequence(loop):
    model = FilterModel(loop, Ota(), UNIT, FCLK)
    times, stepped = model.step(0.2, 3e-6, REFERENCE)
    assert np.allclose(model.run(np.full(times.size, 0.2), REFERENCE), stepped)
    assert times[0] == pytest.approx(1 / FCLK) and times.size == 15
    # the first output sees no input: C1 delivers it in the first phase 2, C2 one period later
    ramp = model.run(np.array([0.0, 0.2, 0.2]), REFERENCE)
    assert ramp[0] == 0.0 and ramp[1] == 0.0 and ramp[2] == pytest.approx(0.2 * 5 / 38 * 3 / 28, rel=1e-9)


def test_step_that_never_settles_fails():
    with pytest.raises(ModelError, match="never enters"):
        settling_time(np.arange(5.0), np.array([0.0, 0.1, 0.0, 0.1, 0.0]), 0.1, 0.002)


def test_ktc_of_one_damped_integrator():
    # x[n] = a x[n-1] + q / (ci + cd), with q of variance 2kT(cs + cd) a period, has variance
    # 2kT(cs + cd) / ((ci + cd)^2 (1 - a^2)); the model's noise over the whole first Nyquist band must give it
    loop = read_loop(CASES / "integrator.spice", name="integrator", output="OUT")
    temperature = 300.0
    model = FilterModel(loop, Ota(), UNIT, FCLK, temperature_k=temperature)
    ci, cs, cd = 8 * UNIT, 2 * UNIT, 2 * UNIT
    a = ci / (ci + cd)
    variance = 2 * BOLTZMANN * temperature * (cs + cd) / ((ci + cd) ** 2 * (1 - a ** 2))
    noise = model.noise(top_hz=FCLK / 2, points=20001)
    assert model.gain_db(0.0)[0] == pytest.approx(0.0, abs=1e-9)
    assert noise["ktc_vrms"] == pytest.approx(math.sqrt(variance), rel=1e-3)
    assert noise["ota_vrms"] == 0.0


def test_ktc_of_the_biquad_is_near_the_hand_figure(loop):
    # the hand figure of 95 uVrms at 27 C with 50 fF units integrates each capacitor's 2kTC through the loop
    noise = FilterModel(loop, Ota(), UNIT, FCLK, temperature_k=300.15).noise()
    assert 90e-6 < noise["ktc_vrms"] < 105e-6
    hot = FilterModel(loop, Ota(), UNIT, FCLK, temperature_k=378.15).noise()
    assert hot["ktc_vrms"] / noise["ktc_vrms"] == pytest.approx(math.sqrt(378.15 / 300.15), rel=1e-6)


def test_ota_noise_is_input_referred_through_the_capacitor_ratio(loop):
    # a white ota noise at dc reaches the output as (c1 + c3 + c4) / c3 of its value from the first integrator
    frequency = np.geomspace(1.0, 1e9, 200)
    white = Ota(dc_gain=1e6, gbw_hz=30e6, noise_frequency_hz=frequency, noise_v_per_rthz=np.full(200, 10e-9))
    noise = FilterModel(loop, white, UNIT, FCLK).noise()
    assert noise["ota_vrms"] > 0
    assert noise["density_v_per_rthz"][0] > 10e-9 * 16 / 5


def test_unit_mismatch_from_the_kit_file(tmp_path):
    library = tmp_path / "mismatch.lib"
    library.write_text(".subckt cap_cmim PLUS MINUS\n.param cap_carea_mm='agauss(1, 0.01, (mm_ok != 1 ? 0 : 1))'\n"
                       "C1 1 MINUS cmim_core l=l/sf w=w/sf scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'\n.ends cap_cmim\n")
    assert unit_mismatch(library, 5.77, 5.77) == pytest.approx(0.01 / 5.77)
    library.write_text(".subckt cap_cmim PLUS MINUS\nC1 1 MINUS cmim_core\n.ends cap_cmim\n")
    with pytest.raises(ModelError, match="no area-scaled mismatch"):
        unit_mismatch(library, 5.77, 5.77)
    with pytest.raises(ModelError, match="cannot read"):
        unit_mismatch(tmp_path / "absent.lib", 5.77, 5.77)


def test_netlist_errors(tmp_path):
    assert spice_value("15f") == pytest.approx(15e-15)
    with pytest.raises(ModelError, match="cannot read the value"):
        spice_value("15 fF")
    with pytest.raises(ModelError, match="no subcircuit"):
        read_loop(BIQUAD, name="nokit")
    broken = tmp_path / "biquad.spice"
    broken.write_text(BIQUAD.read_text().replace("xbank n1 a1 ", "xbank n1 a1x "))
    with pytest.raises(ModelError, match="integrating capacitors"):
        read_loop(broken)
