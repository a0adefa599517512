import argparse
import math
import sys

from coobiq.measure import (
    OUTPUT_PHASE,
    MeasureError,
    check_window,
    common_period,
    decibels,
    fit_tones,
    positive,
    read_waveform,
    report,
    sampled,
    window,
)

# a pin tone below this is taken as missing, so that a tone the deck never applied fails
# instead of reading as a rejection
RIPPLE_FLOOR = 1e-4

# the measured sample rate must lie this close to a given clock frequency
CLOCK_MATCH = 1e-3

# an output tone below this is taken as missing rather than as a rejection above 100 dB,
# because the simulator does not resolve it
OUTPUT_FLOOR = 1e-8


def alias(frequency, sample_rate):
    return abs(frequency - round(frequency / sample_rate) * sample_rate)


def source_amplitudes(wave, name, frequencies, start, stop):
    inside = (wave["time"] >= start) & (wave["time"] <= stop)
    _, amplitudes = fit_tones(wave["time"][inside], wave[name][inside], frequencies)
    for frequency, amplitude in zip(frequencies, amplitudes):
        if amplitude < RIPPLE_FLOOR:
            raise MeasureError(
                f"{name} carries {amplitude * 1e3:.3g} mV at {frequency:g} Hz,"
                f" less than the {RIPPLE_FLOOR * 1e3:g} mV taken as a tone"
            )
    return amplitudes


def measure(arguments):
    wave = read_waveform(arguments.file, ["vout", OUTPUT_PHASE, "vdd", "vref", "vsg"])
    check_window(wave, arguments.start, arguments.stop)
    instants, values = sampled(wave, "vout", OUTPUT_PHASE)

    # output sample rate, from the phase edges inside the window
    inside = instants[(instants >= arguments.start) & (instants < arguments.stop)]
    if inside.size < 2:
        raise MeasureError(f"{inside.size} output samples between {arguments.start:g} and {arguments.stop:g} s")
    sample_rate = (inside.size - 1) / (inside[-1] - inside[0])
    # the ripple moves the phase edges by a few hundred picoseconds, which moves the clock tone's
    # measured alias by tens of Hz, so the bench's own clock frequency is taken where it is given
    if arguments.clock is not None:
        if abs(sample_rate / arguments.clock - 1) > CLOCK_MATCH:
            raise MeasureError(f"output samples come at {sample_rate:g} Hz, not at the given clock of {arguments.clock:g} Hz")
        sample_rate = arguments.clock

    # tones as the output samples see them
    tones = {
        "psrr_vdd_inband_db": ("vdd", arguments.vdd, 0),
        "psrr_vdd_clock_db": ("vdd", arguments.vdd_clock, 1),
        "rejection_vref_db": ("vref", arguments.vref, 0),
        "rejection_vsg_db": ("vsg", arguments.vsg, 0),
    }
    seen = [alias(frequency, sample_rate) for _, frequency, _ in tones.values()]
    if min(seen) <= 0:
        raise MeasureError("a tone aliases to DC at the output")

    # whole periods of every tone
    period = common_period(seen)
    periods = math.floor((arguments.stop - arguments.start) / period + 1e-6)
    if periods < 1:
        raise MeasureError(f"window holds no whole period of {1 / period:g} Hz")
    stop = arguments.start + periods * period

    times, values = window(wave, instants, values, arguments.start, stop, "vout")
    output = fit_tones(times, values, seen, settling=arguments.settling)[1]
    for frequency, amplitude in zip(seen, output):
        if amplitude < OUTPUT_FLOOR:
            raise MeasureError(
                f"vout carries {amplitude * 1e9:.3g} nV at {frequency:g} Hz,"
                f" less than the {OUTPUT_FLOOR * 1e9:g} nV taken as a tone"
            )

    sources = {
        "vdd": source_amplitudes(wave, "vdd", [arguments.vdd, arguments.vdd_clock], arguments.start, stop),
        "vref": source_amplitudes(wave, "vref", [arguments.vref], arguments.start, stop),
        "vsg": source_amplitudes(wave, "vsg", [arguments.vsg], arguments.start, stop),
    }

    figures = {}
    for (name, (source, frequency, index)), amplitude in zip(tones.items(), output):
        ripple = sources[source][index]
        figures[name] = -decibels(amplitude / ripple, f"output over {source} ripple at {frequency:g} Hz")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m coobiq.rejection")
    parser.add_argument("file", help="wrdata file of the rejection bench")
    parser.add_argument("--from", dest="start", type=float, required=True)
    parser.add_argument("--to", dest="stop", type=float, required=True)
    parser.add_argument("--vdd", type=positive, default=25e3, help="in-band vdd tone")
    parser.add_argument("--vdd-clock", dest="vdd_clock", type=positive, default=5.05e6, help="vdd tone near the clock")
    parser.add_argument("--vref", type=positive, default=100e3)
    parser.add_argument("--vsg", type=positive, default=75e3)
    parser.add_argument("--clock", type=positive, help="the bench's clock frequency, which the output samples follow")
    parser.add_argument("--settling", action="store_true",
                        help="fit the filter's slow pole pair with the tones, so the window may start soon after ready")
    arguments = parser.parse_args(argv)
    return report("rejection", lambda: measure(arguments))


if __name__ == "__main__":
    sys.exit(main())
