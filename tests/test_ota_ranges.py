import math

import pytest

from coobiq import ota_noise, ota_ranges, process, sizer


@pytest.fixture(scope="module")
def targets():
    return sizer.load_targets()


@pytest.fixture(scope="module")
def derived(targets):
    return ota_ranges.derive(targets, ota_noise.unit_capacitance(process.load(corners=sizer.CORNERS), "tt"))


def test_loop_factors_follow_the_ratio_set():
    loop = ota_ranges.read_loop(50e-15)
    assert loop.n1_share == pytest.approx(5 / 16)
    assert 0.75 < loop.beta_transfer[0] < 0.8
    assert 0.88 < loop.beta_transfer[1] < 0.91
    assert loop.beta_hold > 0.98
    # 0.25 pF into about 2.4 pF at n1
    assert loop.n1_coupling == pytest.approx(0.25e-12 / 2.415e-12, rel=0.02)


def test_stated_wiring_sets_the_feedback_factors(targets, derived):
    # the hold factor is CB over CB and the stated wiring on n2, whatever the schematic carries there
    wiring = targets["filter"]["virtual_ground_wiring_f"]
    bare = ota_ranges.read_loop(50e-15, [0.0, 0.0])
    assert all(integrator.parasitic_f == 0 for integrator in bare.biquad.integrators)
    cb = 28 * 50e-15
    loaded = ota_ranges.read_loop(50e-15, [345e-15, 264e-15])
    assert loaded.beta_hold == pytest.approx(cb / (cb + 264e-15), rel=1e-3)
    assert loaded.beta_transfer[0] < bare.beta_transfer[0]
    assert derived["beta_hold"] == pytest.approx(ota_ranges.read_loop(50e-15, wiring).beta_hold, rel=1e-3)
    with pytest.raises(ota_ranges.model.ModelError, match="1 wiring figures for 2 integrators"):
        ota_ranges.read_loop(50e-15, [15e-15])


def test_settling_needs_about_six_time_constants(targets, derived):
    # the model's gain at 100 kHz moves by 0.01 dB with six time constants in the transfer
    assert 5.5 < derived["settling_constants"] < 6.5
    width = min(targets["filter"]["transfer_ns"].values()) * 1e-9
    tau = width / derived["settling_constants"]
    assert min(derived["settling_ugf"].values()) == pytest.approx(1 / (2 * math.pi * min(derived["beta_transfer"]) * tau),
                                                                   rel=0.05)


def test_adc_constant_spends_the_whole_track():
    dip, slew, track, limit = 0.24, 20e6, 78.5e-9, 48.8e-6
    tau = ota_ranges.adc_drive_constant(dip, slew, track, limit)
    assert dip / slew + tau * math.log(slew * tau / limit) == pytest.approx(track, rel=1e-6)
    # a faster slew leaves more of the track for settling
    assert ota_ranges.adc_drive_constant(dip, 40e6, track, limit) > ota_ranges.adc_drive_constant(dip, 15e6, track, limit)


def test_adc_constant_fails_when_slewing_takes_the_track():
    with pytest.raises(ota_ranges.RangeError, match="whole track"):
        ota_ranges.adc_drive_constant(0.24, 2e6, 78.5e-9, 48.8e-6)


def test_cascade_reproduces_the_equal_constants_case():
    # two 9.2 ns loops leave about 21 uV at n1 after the 84 ns from the dip to P2V, 67 uV on the output
    residual = ota_ranges.cascade_residual(0.0249, 84.4e-9, 9.2e-9, 9.2e-9)
    assert residual * 3.2 == pytest.approx(67e-6, rel=0.1)
    near = ota_ranges.cascade_residual(0.0249, 84.4e-9, 9.2e-9, 9.2001e-9)
    assert near == pytest.approx(residual, rel=1e-3)


def test_derived_ranges_bind_on_the_adc(derived):
    # the first integrator's residual at n1 sets the bandwidth, above what the filter's settling needs
    assert derived["first_ugf"] > derived["output_ugf"] > max(derived["settling_ugf"].values())
    assert all(value == derived["first_ugf"] for value in derived["ugf_min"].values())
    assert derived["slew_min"] == 20e6
    assert derived["n1_limit_v"] == pytest.approx(48.8e-6 * 5 / 16)
