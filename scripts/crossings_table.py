#!/usr/bin/env python3
import argparse
import csv
import sys
import tomllib
from pathlib import Path

CONFIGS = ("signoff/coobiq.limits.toml", "signoff/coobiq.toml", "signoff/opcheck.rows.toml")


def limits():
    rows = {}
    for config in CONFIGS:
        for row in tomllib.loads(Path(config).read_text()).get("spec", []):
            if not row.get("stretch") and "samples" not in row:
                rows[row["name"]] = (row.get("min"), row.get("max"), row.get("unit", ""))
    return rows


def read_values(folder):
    table = Path(folder) / "spec" / "values.csv"
    if not table.is_file():
        sys.exit(f"crossings_table: no {table}")
    with table.open() as handle:
        return {line["row"]: float(line["value"]) for line in csv.DictReader(handle)}


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def main():
    parser = argparse.ArgumentParser(description="Tabulate the crossing runs as reStructuredText.")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--runs", default="build/crossings")
    arguments = parser.parse_args()

    bounds = limits()
    values = {}
    for corner in arguments.corners:
        values[corner] = {}
        for suffix in ("", "-opcheck"):
            values[corner] |= read_values(f"{arguments.runs}/{corner}{suffix}")

    names = [name for name in bounds if any(name in found for found in values.values())]
    missed = 0
    print(".. list-table::\n   :header-rows: 1\n")
    print("   * - Row\n     - Limit\n" + "".join(f"     - {corner}\n" for corner in arguments.corners), end="")
    for name in names:
        low, high, unit = bounds[name]
        print(f"   * - {name}\n     - {limit_text(low, high)} {unit}")
        for corner in arguments.corners:
            if name not in values[corner]:
                sys.exit(f"crossings_table: {name} has no value at {corner}")
            value = values[corner][name]
            miss = (low is not None and value < low) or (high is not None and value > high)
            missed += miss
            print(f"     - {value:.4g}{' (missed)' if miss else ''}")
    print(f"\n{missed} values outside their limits", file=sys.stderr)


if __name__ == "__main__":
    main()
