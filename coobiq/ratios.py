import argparse
import math
import sys
from pathlib import Path

from coobiq import capbank

NAMES = [array.lower() for array in capbank.COUNTS]


class RatioError(Exception):
    pass


def read_drive(path):
    """The current into every top plate, as complex numbers, and the frequency of a one-point AC run."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise RatioError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) != 2:
        raise RatioError(f"{path}: {len(lines)} lines, not a header and one frequency")
    header, values = lines
    # wrdata writes a complex vector as two columns, each under its name
    if header != ["frequency"] + [name for name in NAMES for _ in range(2)] or len(values) != len(header):
        raise RatioError(f"{path}: header {' '.join(header)!r} with {len(values)} values, not frequency and {' '.join(NAMES)}")
    try:
        numbers = [float(value) for value in values]
    except ValueError:
        raise RatioError(f"{path}: {' '.join(values)} are not all numbers") from None
    if not all(math.isfinite(number) for number in numbers) or numbers[0] <= 0:
        raise RatioError(f"{path}: {' '.join(values)} are not finite at a positive frequency")
    frequency = numbers[0]
    return {name: complex(numbers[1 + 2 * k], numbers[2 + 2 * k]) for k, name in enumerate(NAMES)}, frequency


def couplings(folder):
    """Capacitance in F from each array's bottom plate (first key) to each top plate (second key)."""
    table = {}
    for driven in NAMES:
        currents, frequency = read_drive(Path(folder) / f"drive_{driven}.txt")
        table[driven] = {name: abs(current) / (2 * math.pi * frequency) for name, current in currents.items()}
    return table


def figures(table):
    counts = {array.lower(): count for array, count in capbank.COUNTS.items()}
    unit = sum(table[name][name] for name in NAMES) / sum(counts.values())
    if unit <= 0:
        raise RatioError("the bank's mean unit is not positive")
    result = {"unit_ff": unit * 1e15}
    for name in NAMES:
        result[f"{name}_error_pct"] = 100 * (table[name][name] / (counts[name] * unit) - 1)
    result["worst_error_pct"] = max(abs(result[f"{name}_error_pct"]) for name in NAMES)
    cross = {(bottom, top): table[bottom][top] / unit for bottom in NAMES for top in NAMES if top != bottom}
    worst = max(cross, key=cross.get)
    result["worst_cross_units"] = cross[worst]
    return result, worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ratio errors and cross coupling of the capacitor bank from the ratios bench.")
    parser.add_argument("folder", help="the run's folder, holding drive_ARRAY.txt for each array")
    arguments = parser.parse_args(argv)
    try:
        result, worst = figures(couplings(arguments.folder))
    except RatioError as error:
        print(f"ratios: {error}", file=sys.stderr)
        return 1
    print(f"worst cross coupling from {worst[0]}'s bottom plate to {worst[1]}'s top plate")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
