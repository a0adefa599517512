#!/usr/bin/env python3
"""Prints the CPU time of each transient bench run of a sign-off run, per simulated microsecond."""
import re
import statistics
import sys
from pathlib import Path

CLOCK_PERIOD_US = 0.2
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6, "g": 1e9}


def seconds_of(word):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg]?)s?", word.lower())
    return float(found[1]) * SCALE[found[2]] if found else None


def transient_stop_us(deck):
    tran = re.search(r"(?im)^\s*\.?tran\s+\S+\s+(\S+)", deck)
    if not tran:
        return None
    stop = seconds_of(tran[1])

    # a stop given as a parameter takes the deck's last value of it, since signoff's own
    # settings follow the bench's
    name = re.fullmatch(r"\$&(\w+)|\{(\w+)\}", tran[1])
    if stop is None and name:
        name = name[1] or name[2]
        values = re.findall(rf"(?im)^\s*\.param\b.*?\b{name}\s*=\s*(\S+)", deck)
        stop = seconds_of(values[-1]) if values else None
    return 1e6 * stop if stop else None


def number(pattern, text):
    found = re.search(pattern, text)
    return float(found[1]) if found else None


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/coobiq/spec")
    logs = sorted(folder.glob("*/*/run.log"))
    if not logs:
        sys.exit(f"cpu_report: no run logs under {folder}")

    rows, untimed, still, unread, total = [], [], [], [], 0.0
    for log in logs:
        run = f"{log.parent.parent.name}/{log.parent.name}"
        text = log.read_text(errors="replace")
        seconds = number(r"Total analysis time \(seconds\) = ([\d.eE+-]+)", text)
        if seconds is None:
            untimed.append(run)
            continue
        total += seconds
        deck = log.with_suffix(".sp")
        stop = transient_stop_us(deck.read_text(errors="replace")) if deck.exists() else None
        points = number(r"Transient timepoints = (\d+)", text)
        if stop:
            rows.append((log.parent.parent.name, log.parent.name, seconds, stop, points))
        elif points is None:
            # an operating-point or ac run has no microseconds to divide by
            still.append(f"{run} (cpu {seconds:.1f} s)")
        else:
            unread.append(f"{run} (cpu {seconds:.1f} s, no transient stop time in {deck})")

    print(f"{'bench':<10} {'run':<14} {'cpu s':>8} {'sim us':>7} {'s/us':>6} {'steps/period':>13}")
    for bench, run, seconds, stop, points in rows:
        steps = f"{points * CLOCK_PERIOD_US / stop:.0f}" if points else "-"
        print(f"{bench:<10} {run:<14} {seconds:8.1f} {stop:7.2f} {seconds / stop:6.2f} {steps:>13}")
    speeds = {bench: statistics.median(s / u for b, _, s, u, _ in rows if b == bench) for bench in {row[0] for row in rows}}
    print("median s/us: " + ", ".join(f"{bench} {speed:.2f}" for bench, speed in sorted(speeds.items())))
    print(f"ngspice cpu of the whole run: {total / 60:.1f} minutes over {len(logs)} runs")
    if untimed:
        print(f"runs without an analysis time ({len(untimed)}): " + ", ".join(untimed))
    if still:
        print(f"runs without a transient ({len(still)}): " + ", ".join(still))
    if unread:
        sys.exit(f"cpu_report: {len(unread)} timed runs without a stop time: " + ", ".join(unread))


if __name__ == "__main__":
    main()
