# ============================================================================
# plots.py          Datasheet plots from testbench run folders
# ============================================================================

import argparse
import glob
import re
import sys
from dataclasses import replace
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from horvel import measure, model  # noqa: E402
from horvel.spice import read_table  # noqa: E402

SIZE = (6, 3.2)
DPI = 100


def newest(base, pattern, accept=None):
    matches = [Path(path) for path in glob.glob(str(Path(base) / pattern), recursive=True)]
    matches = sorted((path for path in matches if accept is None or accept(path)), key=lambda path: path.stat().st_mtime)
    if not matches:
        raise SystemExit(f"no file matches {pattern} under {base}; run the testbench first")
    return matches[-1]


def as_specified(path):
    """A run folder of a command testbench without a HORVEL_VARIANT stimulus."""
    log = path.parent / "command.log"
    return log.is_file() and "variant: as specified" in log.read_text()


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def save(figure, name, *sources):
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name)
    plt.close(figure)
    print(f"doc/{name} from {', '.join(str(shown(source)) for source in sources)}")


def model_record(path):
    params, record = model.read_record(path)
    try:
        transistors = {name: float(record["transistors"][name]) for name in ("efficiency_pct", "reverse_charge_pct")}
    except (KeyError, TypeError, ValueError) as error:
        raise SystemExit(f"{path}: transistor figures unreadable ({error})")
    return params, transistors


# ----------------------------------------------------------------------------
# Start-up and trim sweep
# ----------------------------------------------------------------------------

def startup(base):
    # A start-up that pauses and resumes rewrites the whole record each time,
    # so the newest file holds all of it.
    path = newest(base, "**/spec/chain/tt/*_startup*.txt", as_specified)
    table = read_table(path, ["v(vrect)", "v(vout)"])
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.plot(table["time"] * 1e6, table["v(vrect)"], label="VRECT", linewidth=0.6)
    axis.plot(table["time"] * 1e6, table["v(vout)"], label="VOUT", linewidth=1.0)
    axis.axhspan(1.164, 1.236, color="0.85", label="VOUT 3% band")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("voltage (V)")
    axis.set_title("Start-up from empty storage, tt, 100 uA (schematic)")
    axis.legend(loc="lower right")
    axis.grid(linewidth=0.3)
    save(figure, "startup_tt.png", path)


def trim_sweep(base):
    path = newest(base, "**/spec/trim_sweep/tt/command.log", as_specified)
    lines = re.findall(r"comparator (\d) trip points \(mV, codes -16 to 15\): (.*)", path.read_text())
    if len(lines) != 2:
        raise SystemExit(f"{path}: trip point lines missing")
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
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
    save(figure, "trim_sweep_tt.png", path)


# ----------------------------------------------------------------------------
# LDO loop gain
# ----------------------------------------------------------------------------

LDO_LOADS_UA = (0, 1, 10, 100)


def ldo_loop(base):
    path = newest(base, "**/spec/ldo/tt_vdd_1.9/ldo_loop.txt")
    columns = [f"gain{index}_{part}" for index in range(len(LDO_LOADS_UA)) for part in ("re", "im")]
    table = read_table(path, columns)
    frequency = table["frequency"]
    figure, (magnitude, phase) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for index, load in enumerate(LDO_LOADS_UA):
        gain = table[f"gain{index}_re"] + 1j * table[f"gain{index}_im"]
        margin = measure.phase_margin(frequency, gain)
        label = f"{load} uA, PM {margin:.1f} deg"
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), linewidth=0.9, label=label)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), linewidth=0.9)
    magnitude.axhline(0, color="0.4", linewidth=0.5)
    magnitude.set_ylim(-40, 80)
    magnitude.set_xlabel("frequency (Hz)")
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.legend(fontsize=6.5, loc="upper right")
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylabel("phase (deg)")
    for axis in (magnitude, phase):
        axis.set_xlim(1, 1e8)
        axis.grid(linewidth=0.3)
    figure.suptitle("LDO loop gain, tt, VRECT 1.9 V (schematic)", fontsize=10)
    save(figure, "ldo_loop_tt.png", path)


# ----------------------------------------------------------------------------
# Rectifier model
# ----------------------------------------------------------------------------

def efficiency_vrect(base):
    low = newest(base, "**/model/spec/model/tt_vdd_1.6/model.json", as_specified)
    high = low.parent.parent / "tt_vdd_1.9" / "model.json"
    if not as_specified(high):
        raise SystemExit(f"{high}: no run as specified beside {low}")
    params, transistors_low = model_record(low)
    params_high, transistors_high = model_record(high)

    # The 1.6 V block figures are held over the sweep, as in the make target.
    vrect = np.linspace(1.6, 1.9, 13)
    swept = [model.operating_point(replace(params, vrect=value)).efficiency_pct for value in vrect]
    own = model.operating_point(params_high).efficiency_pct

    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.plot(vrect, swept, linewidth=1.0, label="model, block figures of 1.6 V")
    axis.plot([params_high.vrect], [own], "s", markersize=5, fillstyle="none", label="model, block figures of 1.9 V")
    axis.plot([params.vrect, params_high.vrect],
              [transistors_low["efficiency_pct"], transistors_high["efficiency_pct"]],
              "o", markersize=5, label="transistors")
    axis.set_ylim(80, 92)
    axis.set_xlabel("VRECT (V)")
    axis.set_ylabel("efficiency (%)")
    axis.set_title("Efficiency against VRECT, tt, 100 uA (model and schematic)")
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(linewidth=0.3)
    save(figure, "efficiency_vrect_tt.png", low, high)


def reverse_delay(base):
    nominal = newest(base, "**/model/spec/model/tt_vdd_1.6/model.json", as_specified)
    slowed = newest(base, "**/model_slow/spec/model/tt_vdd_1.6/model.json", as_specified)
    params, transistors = model_record(nominal)
    params_slow, transistors_slow = model_record(slowed)

    delays = np.linspace(0, 30e-9, 31)
    swept = [model.operating_point(replace(params, delay=delay)).reverse_charge_pct for delay in delays]
    own = model.operating_point(params_slow).reverse_charge_pct

    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.plot(delays * 1e9, swept, linewidth=1.0, label="model, nominal block figures")
    axis.plot([params_slow.delay * 1e9], [own], "s", markersize=5, fillstyle="none",
              label="model, block figures of the slowed driver")
    axis.plot([params.delay * 1e9, params_slow.delay * 1e9],
              [transistors["reverse_charge_pct"], transistors_slow["reverse_charge_pct"]],
              "o", markersize=5, label="transistors")
    axis.axhline(3.0, color="0.4", linestyle="--", linewidth=0.7, label="limit 3%")
    axis.set_xlabel("comparator turn-off delay (ns)")
    axis.set_ylabel("reverse charge (%)")
    axis.set_title("Reverse charge against delay, tt, 1.6 V (model and schematic)")
    axis.legend(loc="upper left", fontsize=8)
    axis.grid(linewidth=0.3)
    save(figure, "reverse_delay_tt.png", nominal, slowed)


PLOTS = {
    "startup": startup,
    "trim_sweep": trim_sweep,
    "ldo_loop": ldo_loop,
    "efficiency_vrect": efficiency_vrect,
    "reverse_delay": reverse_delay,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/plots.py")
    parser.add_argument("plots", nargs="*", help=f"plots to draw, all when none is named: {', '.join(PLOTS)}")
    parser.add_argument("--runs", default=str(ROOT / "build"),
                        help="folder searched for run folders, newest file first (default build/)")
    args = parser.parse_args(argv)
    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}")
    for name in args.plots or PLOTS:
        PLOTS[name](args.runs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
