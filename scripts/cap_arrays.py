#!/usr/bin/env python3
"""Types out circuits/capbank.spice from the bank's placement, one cap_cmim instance a unit."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from coobiq import capbank  # noqa: E402


def main():
    target = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "circuits" / "capbank.spice")
    target.write_text(capbank.netlist())


if __name__ == "__main__":
    main()
