# ============================================================================
# test_pacer.py       Step pacers of the clamp and delay testbenches
# ============================================================================

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).parent.parent / "benches"


def pacer_lines(deck):
    """The four pacer lines of a testbench deck, as they stand."""
    lines = [line for line in (BENCHES / deck).read_text().splitlines() if re.match(r"[BC]pace", line)]
    if len(lines) != 4:
        raise ValueError(f"{deck}: {len(lines)} pacer lines, 4 expected")
    return "\n".join(lines)


def steps(folder, netlist, tran):
    """Start time and width of every accepted step of a transient."""
    deck = folder / "pacer.sp"
    deck.write_text(f"pacer test\n{netlist}\n.control\nset num_threads=1\n{tran}\n"
                    "set wr_singlescale\noption numdgt=15\nwrdata steps.txt v(out)\n.endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    table = folder / "steps.txt"
    if run.returncode != 0 or not table.exists():
        raise RuntimeError(f"ngspice failed:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    time = np.loadtxt(table)[:, 0]
    return time[:-1], np.diff(time)


# ----------------------------------------------------------------------------
# Comparator delay testbench
# ----------------------------------------------------------------------------

# approach from 1 us and ramp from 1.3 us, as the tester's tknee and tslow
DELAY_STAGE = """.param tknee = 1u
.param tslow = 1.3u
.param pace_step = {step}
Vin  in  0 PWL(0 0 0.2u 0 0.3u 1 1u 1 1.3u 0.9 3u 0)
Rin  in  out 10k
Cout out 0 1p
.option method=gear trtol=1
"""


@pytest.mark.parametrize("step", [1e-9, 3e-9])
def test_delay_pacer_holds_step_over_ramp(tmp_path, step):
    start, width = steps(tmp_path, DELAY_STAGE.format(step=step) + pacer_lines("comp_delay.sp"), "tran 1n 2.5u 0 1u")
    ramp = start > 1.3e-6
    assert width[ramp].max() <= step
    assert width[ramp].max() > 0.6 * step
    assert width[start < 1e-6].max() > 20 * step


def test_delay_ramp_unpaced_without_pacer(tmp_path):
    start, width = steps(tmp_path, DELAY_STAGE.format(step=1e-9), "tran 1n 2.5u 0 1u")
    assert width[start > 1.3e-6].max() > 10e-9


# ----------------------------------------------------------------------------
# Clamp testbench
# ----------------------------------------------------------------------------

# start-up ramp as the forced VRECT, default truncation tolerance
CLAMP_STAGE = """Vin  in  0 PWL(0 0 190u 1.9 500u 1.9 501u 1.6 1m 1.6)
Rin  in  out 10k
Cout out 0 1n
.option method=gear
"""


def test_clamp_pacer_holds_step_before_200us(tmp_path):
    start, width = steps(tmp_path, CLAMP_STAGE + pacer_lines("clamp_dc.sp"), "tran 1u 1m 0 5u")
    early = start < 200e-6
    assert width[early].max() <= 0.5e-6
    assert width[early].max() > 0.3e-6
    assert width[~early].max() == pytest.approx(5e-6)


def test_clamp_startup_unpaced_without_pacer(tmp_path):
    start, width = steps(tmp_path, CLAMP_STAGE, "tran 1u 1m 0 5u")
    assert width[start < 200e-6].max() > 1e-6


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def test_deck_without_pacer_is_refused():
    with pytest.raises(ValueError):
        pacer_lines("clamp_loop.sp")


def test_failed_run_is_refused(tmp_path):
    with pytest.raises(RuntimeError):
        steps(tmp_path, "Rbad out\n", "tran 1n 1u")
