#!/usr/bin/env python3
"""Prints the CPU time of each transient bench run of a sign-off run, per simulated microsecond."""
import re
import statistics
import sys
from pathlib import Path

CLOCK_PERIOD_US = 0.2


def transient_stop_us(deck):
    found = re.search(r"(?im)^\.?tran\s+\S+\s+([\d.]+)u\b", deck)
    return float(found[1]) if found else None


def number(pattern, text):
    found = re.search(pattern, text)
    return float(found[1]) if found else None


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/coobiq/spec")
    logs = sorted(folder.glob("*/*/run.log"))
    if not logs:
        sys.exit(f"cpu_report: no run logs under {folder}")

    rows, untimed, total = [], [], 0.0
    for log in logs:
        text = log.read_text(errors="replace")
        seconds = number(r"Total analysis time \(seconds\) = ([\d.eE+-]+)", text)
        if seconds is None:
            untimed.append(f"{log.parent.parent.name}/{log.parent.name}")
            continue
        total += seconds
        deck = log.with_suffix(".sp")
        stop = transient_stop_us(deck.read_text(errors="replace")) if deck.exists() else None
        points = number(r"Transient timepoints = (\d+)", text)
        if stop:
            rows.append((log.parent.parent.name, log.parent.name, seconds, stop, points))
        else:
            untimed.append(f"{log.parent.parent.name}/{log.parent.name} (cpu {seconds:.1f} s, no transient stop time read)")

    print(f"{'bench':<10} {'run':<14} {'cpu s':>8} {'sim us':>7} {'s/us':>6} {'steps/period':>13}")
    for bench, run, seconds, stop, points in rows:
        steps = f"{points * CLOCK_PERIOD_US / stop:.0f}" if points else "-"
        print(f"{bench:<10} {run:<14} {seconds:8.1f} {stop:7.2f} {seconds / stop:6.2f} {steps:>13}")
    speeds = {bench: statistics.median(s / u for b, _, s, u, _ in rows if b == bench) for bench in {row[0] for row in rows}}
    print("median s/us: " + ", ".join(f"{bench} {speed:.2f}" for bench, speed in sorted(speeds.items())))
    print(f"ngspice cpu of the whole run: {total / 60:.1f} minutes over {len(logs)} runs")
    if untimed:
        print(f"runs without a per-microsecond figure ({len(untimed)}): " + ", ".join(untimed))


if __name__ == "__main__":
    main()
