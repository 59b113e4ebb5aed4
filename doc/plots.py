# ============================================================================
# plots.py          Datasheet plots from sign-off run folders
# ============================================================================
"""Writes doc/startup_tt.png and doc/trim_sweep_tt.png.

Reads the chain start-up waveform and the trim sweep log that a sign-off run
(or `make sim`) leaves under build/signoff, at the typical corner.
"""

import glob
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from horvel.spice import read_table  # noqa: E402


def newest(pattern):
    matches = sorted(glob.glob(str(ROOT / pattern)), key=lambda path: Path(path).stat().st_mtime)
    if not matches:
        raise SystemExit(f"no file matches {pattern}; run the testbench first")
    return Path(matches[-1])


def startup():
    path = newest("build/signoff/*/spec/chain/tt/*_startup.txt")
    table = read_table(path, ["v(vrect)", "v(vout)"])
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(table["time"] * 1e6, table["v(vrect)"], label="VRECT", linewidth=0.6)
    axis.plot(table["time"] * 1e6, table["v(vout)"], label="VOUT", linewidth=1.0)
    axis.axhspan(1.164, 1.236, color="0.85", label="VOUT 3% band")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("voltage (V)")
    axis.set_title("Start-up from empty storage, tt, 100 uA (schematic)")
    axis.legend(loc="lower right")
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "startup_tt.png")
    print(f"doc/startup_tt.png from {path.relative_to(ROOT)}")


def trim_sweep():
    path = newest("build/signoff/*/spec/trim_sweep/tt/command.log")
    lines = re.findall(r"comparator (\d) trip points \(mV, codes -16 to 15\): (.*)", path.read_text())
    if len(lines) != 2:
        raise SystemExit(f"{path}: trip point lines missing")
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    codes = list(range(-16, 16))
    for channel, values in lines:
        trips = [float(value) for value in values.split()]
        if len(trips) != 32:
            raise SystemExit(f"{path}: comparator {channel} has {len(trips)} trip points")
        axis.plot(codes, trips, marker="o", markersize=2.5, linewidth=0.8, label=f"comparator {channel}")
    axis.set_xlabel("trim code")
    axis.set_ylabel("trip point AC - VRECT (mV)")
    axis.set_title("Trip point against trim code, tt (schematic)")
    axis.legend()
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "trim_sweep_tt.png")
    print(f"doc/trim_sweep_tt.png from {path.relative_to(ROOT)}")


if __name__ == "__main__":
    startup()
    trim_sweep()
