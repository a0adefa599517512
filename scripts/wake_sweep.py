#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "signoff/coobiq.toml"
HEADING = "Wake-up across the enable phase"

# enable of each tested macro after the clk edge that the synchroniser samples, in ns: eight
# steps of 25 ns across one 200 ns period, two macros a run
PAIRS = [(5, -20), (55, 30), (105, 80), (155, 130)]
FIGURES = ("wake_{}_ns", "bias_error_{}_pct", "ota_error_{}_mv")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def simulate(corner, pair, runs):
    folder = Path(runs) / f"{corner}_{pair[0]}"
    command = ["signoff", "sim", CONFIG, "wakeup", "--corner", corner, "--at", f"enable_a={pair[0]}n",
               "--at", f"enable_b={pair[1]}n", "--out", str(folder)]
    result = subprocess.run(command, capture_output=True, text=True)
    (Path(runs) / f"{corner}_{pair[0]}.log").write_text(result.stdout + result.stderr)
    return folder, result.returncode


def read_figures(folder):
    logs = sorted(Path(folder).glob("spec/wakeup/*/post.log"))
    if len(logs) != 1:
        raise ValueError(f"{folder}: {len(logs)} wakeup post logs, not one")
    figures = {}
    for line in logs[0].read_text().splitlines():
        found = re.fullmatch(rf"\s*(\w+)\s*=\s*({NUMBER})\s*", line)
        if not found:
            raise ValueError(f"{logs[0]}: cannot read {line!r}")
        figures[found[1]] = float(found[2])
    return figures


def table(results):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - EN after the sampled CLK edge", "     - EN to READY",
             "     - Bias error at READY", "     - OTA output error at READY"]
    for corner, enable, values in results:
        cells = ["failed: ngspice stopped", "", ""] if values is None else \
            [f"{values[0]:.1f} ns", f"{values[1]:.4f} %", f"{values[2]:.4f} mV"]
        lines += [f"   * - {corner}", f"     - {enable} ns"] + [f"     - {cell}" for cell in cells]
    return lines


def write_section(doc, body):
    text = Path(doc).read_text().splitlines()
    section = [HEADING, "-" * len(HEADING), ""] + body
    if HEADING in text:
        start = text.index(HEADING)
        end = next((k - 1 for k in range(start + 2, len(text)) if re.fullmatch(r"-{3,}", text[k])), len(text))
        text[start:end] = section + [""] if end < len(text) else section
    else:
        text += [""] + section
    Path(doc).write_text("\n".join(text).rstrip("\n") + "\n")


def main():
    parser = argparse.ArgumentParser(description="Step EN across one clock period and tabulate the wake-up.")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ss_hot"])
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--runs", default="build/wake-sweep")
    parser.add_argument("--doc", default="doc/corners.rst")
    arguments = parser.parse_args()

    Path(arguments.runs).mkdir(parents=True, exist_ok=True)
    work = [(corner, pair) for corner in arguments.corners for pair in PAIRS]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        done = list(pool.map(lambda item: simulate(*item, arguments.runs), work))

    results, failures = [], 0
    for (corner, pair), (folder, status) in zip(work, done):
        figures = None
        if status == 0:
            figures = read_figures(folder)
        else:
            failures += 2
        for macro, enable in zip("ab", pair):
            values = None if figures is None else [figures[name.format(macro)] for name in FIGURES]
            results.append((corner, enable, values))
    results.sort(key=lambda row: (arguments.corners.index(row[0]), row[1]))

    body = [
        "`make wake-sweep` runs the wakeup bench at tt, ss_cold and ss_hot with the two tested macros'",
        "enables moved together, so that EN steps across one clock period in eight steps of 25 ns. The",
        "errors are read 1 ns before each macro's own PRESET falls, against the reference macro held in",
        "preset.",
        "",
    ] + table(results)
    write_section(arguments.doc, body)
    print(f"wake-sweep: {len(results) - failures} of {len(results)} steps ran, {arguments.doc} written")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
