import argparse
import math
import sys

import numpy as np

from coobiq.measure import MeasureError, crossings, edges, read_waveform, report, sample_at

CA_UNITS = 32
CB_UNITS = 28

# the held state is read this long before p2e or p2v, whichever is first, leaves 90 % of its high level
HOLD_LEAD = 0.5e-9
START_FRACTION = 0.9

LEAST_PERIODS = 12
LEVEL_PERIODS = 4


def last_before(instants, ends, name):
    found = []
    for end in ends:
        earlier = instants[instants < end]
        if not earlier.size:
            raise MeasureError(f"no {name} edge before {end * 1e6:g} us")
        found.append(earlier[-1])
    return np.array(found)


def fit(columns, target, names):
    matrix = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < len(columns):
        raise MeasureError(f"the samples cannot separate {', '.join(names)}")
    return dict(zip(names, solution))


def measure(arguments):
    wave = read_waveform(arguments.file, ["vin", "vinsrc", "vout", "v1", "p1e", "p1", "p2e", "p2v", "p2"])
    time = wave["time"]

    # instants of each period, phase 1 then phase 2
    ends = edges(wave, "p2", "falling")
    ends = ends[ends > arguments.start]
    if ends.size < LEAST_PERIODS:
        raise MeasureError(f"{ends.size} periods after {arguments.start * 1e6:g} us, at least {LEAST_PERIODS} needed")
    early = [
        last_before(crossings(time, wave[name], START_FRACTION * wave[name].max(), "falling"), ends, name)
        for name in ("p2e", "p2v")
    ]
    hold = np.minimum(*early) - HOLD_LEAD
    sampling = last_before(edges(wave, "p1e", "falling"), ends, "p1e")
    if np.any(ends - sampling > 1.5 * np.median(np.diff(ends))):
        raise MeasureError("a period has no p1e fall before its p2 fall")

    vin = sample_at(time, wave["vin"], sampling) - arguments.vsg
    source = sample_at(time, wave["vinsrc"], sampling) - arguments.vsg
    v1 = sample_at(time, wave["v1"], hold) - arguments.vsg
    v2 = sample_at(time, wave["vout"], hold) - arguments.vsg
    v2_edge = sample_at(time, wave["vout"], ends) - arguments.vsg

    # integrator 1, with v2 as c3 holds it and as the filter benches read it at the p2 fall
    target = CA_UNITS * np.diff(v1)
    ones = np.ones_like(target)
    names = ["c1", "c3", "c4", "offset"]
    held = fit([vin[1:], -v2[1:], -v1[1:], ones], target, names)
    read = fit([vin[1:], -v2_edge[1:], -v1[1:], ones], target, names)

    # integrator 2 takes v1 of the period before
    second = fit([v1[:-1], np.ones(v1.size - 1)], CB_UNITS * np.diff(v2), ["c2", "offset"])

    # output at the p2 fall against the held output
    slope = np.polyfit(v2, v2_edge - v2, 1)[0]

    # pin against source, last periods of each input level
    low = np.nonzero(source < source.mean())[0]
    high = np.nonzero(source > source.mean())[0]
    if low.size < LEVEL_PERIODS or high.size < LEVEL_PERIODS:
        raise MeasureError(f"the input does not stay at each of two levels for {LEVEL_PERIODS} periods")
    low, high = low[-LEVEL_PERIODS:], high[-LEVEL_PERIODS:]
    loss = 1 - (vin[high].mean() - vin[low].mean()) / (source[high].mean() - source[low].mean())

    # early phase leads, from the 50 % crossings
    late_p1 = edges(wave, "p1", "falling")[-LEAST_PERIODS:]
    lead_p1 = late_p1 - last_before(edges(wave, "p1e", "falling"), late_p1, "p1e")
    lead_p2 = ends - last_before(edges(wave, "p2v", "falling"), ends, "p2v")

    return {
        "c1_units": held["c1"],
        "c3_units": held["c3"],
        "c4_units": held["c4"],
        "c2_units": second["c2"],
        "c3_units_at_p2_fall": read["c3"],
        "charge_gain_db": 20 * math.log10(held["c1"] / held["c3"]),
        "charge_gain_at_p2_fall_db": 20 * math.log10(read["c1"] / read["c3"]),
        "edge_slope_pct": 100 * slope,
        "edge_error_db": 20 * math.log10(1 + slope),
        "pin_loss_pct": 100 * loss,
        "lead_p1_ns": 1e9 * lead_p1.min(),
        "lead_p2_ns": 1e9 * lead_p2.min(),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m coobiq.charge")
    parser.add_argument("file", help="wrdata file of the excess bench")
    parser.add_argument("--from", dest="start", type=float, required=True)
    parser.add_argument("--vsg", type=float, default=0.45)
    arguments = parser.parse_args(argv)
    return report("excess", lambda: measure(arguments))


if __name__ == "__main__":
    sys.exit(main())
