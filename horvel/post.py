# ============================================================================
# post.py           Figures from files that plain decks write
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

from . import measure
from .spice import SimulationError, read_table

LDO_LOADS_UA = (0, 1, 10, 100)


def ldo_phase_margin(folder):
    columns = []
    for index in range(len(LDO_LOADS_UA)):
        columns += [f"gain{index}_re", f"gain{index}_im"]
    table = read_table(Path(folder) / "ldo_loop.txt", columns)
    margins = []
    for index, load in enumerate(LDO_LOADS_UA):
        gain = table[f"gain{index}_re"] + 1j * table[f"gain{index}_im"]
        margin = measure.phase_margin(table["frequency"], gain)
        print(f"phase margin at {load} uA: {margin:.2f} deg")
        margins.append(margin)
    print(f"pm_deg = {min(margins):.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m horvel.post")
    parser.add_argument("figure", choices=["ldo"])
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise SimulationError("SIGNOFF_DIR is not set")
        ldo_phase_margin(folder)
    except (SimulationError, measure.MeasurementError) as error:
        print(f"post {args.figure} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
