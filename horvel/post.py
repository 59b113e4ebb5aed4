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
CLAMP_SURPLUS_UA = (1, 10, 100, 150)

# Loop-gain files: the file each deck writes, the figure, and the
# operating point of each loop-gain column pair.
LOOPS = {
    "ldo": ("ldo_loop.txt", "pm_deg", [f"{load} uA load" for load in LDO_LOADS_UA]),
    "clamp": ("clamp_loop.txt", "pm_clamp_deg", [f"{surplus} uA surplus" for surplus in CLAMP_SURPLUS_UA]),
    "converter": ("converter_loop.txt", "pm_converter_deg", ["VRECT 1.6 V", "VRECT 1.9 V"]),
}


def worst_phase_margin(path, labels):
    """Phase margins of the loop gains gain0 ... gainN in a wrdata file, and the smallest."""
    columns = []
    for index in range(len(labels)):
        columns += [f"gain{index}_re", f"gain{index}_im"]
    table = read_table(path, columns)
    margins = []
    for index, label in enumerate(labels):
        gain = table[f"gain{index}_re"] + 1j * table[f"gain{index}_im"]
        margin = measure.phase_margin(table["frequency"], gain)
        print(f"phase margin at {label}: {margin:.2f} deg")
        margins.append(margin)
    return min(margins)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m horvel.post")
    parser.add_argument("loops", nargs="+", choices=sorted(LOOPS))
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise SimulationError("SIGNOFF_DIR is not set")
        for name in args.loops:
            file_name, figure, labels = LOOPS[name]
            margin = worst_phase_margin(Path(folder) / file_name, labels)
            print(f"{figure} = {margin:.3f}")
    except (SimulationError, measure.MeasurementError) as error:
        print(f"post {' '.join(args.loops)} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
