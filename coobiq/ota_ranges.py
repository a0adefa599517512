import math
from dataclasses import dataclass
from pathlib import Path

from coobiq import model

BIQUAD_PATH = Path(__file__).resolve().parent.parent / "circuits" / "biquad.spice"


class RangeError(ValueError):
    pass


@dataclass
class Loop:
    biquad: model.Loop
    beta_transfer: tuple
    beta_hold: float
    n1_share: float
    n1_coupling: float
    unit_cap_f: float


def read_loop(unit_cap_f, wiring_f=None, path=BIQUAD_PATH):
    loop = model.read_loop(path)
    if wiring_f is not None:
        loop = model.with_wiring(loop, wiring_f)
    filter_model = model.FilterModel(loop, model.Ota(), unit_cap_f, 5e6)
    output = loop.output
    hold = filter_model.integrating[output] / (filter_model.integrating[output] + filter_model.parasitic[output])

    # the first integrator takes C3's charge in its transfer, and the output carries 1 + (C1+C3+C4)/C1
    # of what n1 is left with, so its share of the adc's limit is C3 over everything on n1 but CA
    first = loop.caps_into(0)
    into_first = sum(cap.units for cap in first)
    from_output = sum(cap.units for cap in first if output in cap.left.values())
    coupling = from_output * unit_cap_f / filter_model.total[0]
    return Loop(loop, tuple(filter_model.beta), hold, from_output / into_first, coupling, unit_cap_f)


def settling_constants(loop, transfer_s, share_db, frequency_hz, fclk_hz=5e6):
    # time constants in the shortest transfer for the model's gain to stay within share_db of a
    # settled loop; the model's own settling term, with both integrators at their feedback factors
    biquad = loop.biquad
    settled = model.FilterModel(biquad, model.Ota(), loop.unit_cap_f, fclk_hz, transfer_time_s=transfer_s)
    reference = float(settled.gain_db(frequency_hz)[0])

    def error(constants):
        gbw = constants / (2 * math.pi * min(loop.beta_transfer) * transfer_s)
        slow = model.FilterModel(biquad, model.Ota(gbw_hz=gbw), loop.unit_cap_f, fclk_hz, transfer_time_s=transfer_s)
        return abs(float(slow.gain_db(frequency_hz)[0]) - reference)

    low, high = 1.0, 30.0
    if error(high) > share_db:
        raise RangeError(f"30 time constants leave more than {share_db} dB at {frequency_hz:g} Hz")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if error(middle) > share_db else (low, middle)
    return high


def largest_below(value, limit, low, high, steps=100):
    # bisection for the largest argument whose value stays below limit, value rising with it
    for _ in range(steps):
        middle = (low + high) / 2
        low, high = (middle, high) if value(middle) < limit else (low, middle)
    return low


def adc_drive_constant(dip_v, slew_v_per_s, track_s, limit_v):
    # t_slew + tau ln(SR tau / limit) within the track, the largest tau that still gets there
    slewing = dip_v / slew_v_per_s
    if slewing >= track_s:
        raise RangeError(f"slewing {dip_v:g} V at {slew_v_per_s:g} V/s takes the whole track")

    def finish(tau):
        return slewing + tau * math.log(max(slew_v_per_s * tau / limit_v, 1.0))

    return largest_below(finish, track_s, 1e-12, track_s)


def cascade_residual(kick_v, elapsed_s, tau_first, tau_output):
    # n1 takes the kick through C3, gets it back as the output recovers, and the first integrator
    # pulls it in meanwhile; the magnitude left after elapsed_s
    if math.isclose(tau_first, tau_output, rel_tol=1e-6):
        ratio = elapsed_s / tau_first
        return abs(kick_v * (1 - ratio) * math.exp(-ratio))
    return abs(kick_v * (tau_output * math.exp(-elapsed_s / tau_first)
                         - tau_first * math.exp(-elapsed_s / tau_output)) / (tau_output - tau_first))


def first_integrator_constant(kick_v, elapsed_s, tau_output, limit_v):
    return largest_below(lambda tau: cascade_residual(kick_v, elapsed_s, tau, tau_output), limit_v, 1e-12, elapsed_s)


def derive(targets, unit_cap_f):
    filter_needs, adc = targets["filter"], targets["adc"]
    loop = read_loop(unit_cap_f, filter_needs["virtual_ground_wiring_f"])

    # filter: the shortest transfer at each corner holds this many time constants
    constants = settling_constants(loop, min(filter_needs["transfer_ns"].values()) * 1e-9,
                                   filter_needs["settling_share_db"], filter_needs["gain_frequency"])
    settling = {corner: constants / (2 * math.pi * min(loop.beta_transfer) * width * 1e-9)
                for corner, width in filter_needs["transfer_ns"].items()}
    filter_slew = filter_needs["largest_step_v"] / (filter_needs["slew_share"] * min(filter_needs["transfer_ns"].values()) * 1e-9)

    # adc: the dip from charge sharing, slewed and settled by the output ota within the track
    dip = adc["sample_cap"] * (adc["vout_max"] - adc["reset_level"]) / (adc["sample_cap"] + adc["node_cap"])
    track = adc["track_ns"] * 1e-9
    tau_output = adc_drive_constant(dip, adc["slew"], track, adc["limit_v"])

    # the dip kicks n1 through C3 and must be gone by the time P2V falls
    kick = dip * loop.n1_coupling
    elapsed = (adc["track_ns"] + adc["track_end_ns"] + adc["p2v_after_rise_ns"]) * 1e-9
    n1_limit = adc["limit_v"] * loop.n1_share
    tau_first = first_integrator_constant(kick, elapsed, tau_output, n1_limit)

    output_ugf = 1 / (2 * math.pi * loop.beta_hold * tau_output)
    first_ugf = 1 / (2 * math.pi * loop.beta_transfer[0] * tau_first)
    ugf_min = {corner: max(settling[corner], output_ugf, first_ugf) for corner in settling}
    return {
        "settling_constants": constants,
        "settling_ugf": settling,
        "filter_slew": filter_slew,
        "dip_v": dip,
        "slewing_s": dip / adc["slew"],
        "tau_output_s": tau_output,
        "output_ugf": output_ugf,
        "kick_v": kick,
        "elapsed_s": elapsed,
        "n1_limit_v": n1_limit,
        "tau_first_s": tau_first,
        "first_ugf": first_ugf,
        "beta_transfer": loop.beta_transfer,
        "beta_hold": loop.beta_hold,
        "ugf_min": ugf_min,
        "slew_min": max(filter_slew, adc["slew"]),
        "adc_load_f": adc["sample_cap"] + adc["node_cap"],
    }
