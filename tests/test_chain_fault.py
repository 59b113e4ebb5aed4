# ============================================================================
# test_chain_fault.py  Chain testbench against an unbiased comparator
# ============================================================================

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "unbiased_comparator.patch"


def patched_chain(tmp_path, variant=""):
    copy = tmp_path / "horvel"
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, check=True, capture_output=True, text=True).stdout.split()
    for name in files:
        target = copy / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, check=True)

    environment = dict(os.environ, HORVEL_VARIANT=variant)
    result = subprocess.run(["signoff", "sim", "signoff/horvel.toml", "chain", "--corner", "tt"],
                            cwd=copy, capture_output=True, text=True, env=environment)
    logs = list((copy / "build").rglob("chain/tt/command.log"))
    log = logs[0].read_text() if logs else ""
    print(result.stdout[-2000:])
    print(log[-2000:])
    return result.stdout + result.stderr, log


@pytest.mark.slow
def test_production_trim_stops_on_unbiased_comparator(tmp_path):
    output, log = patched_chain(tmp_path)
    assert "function_typical, met" not in output
    assert "comparator 1 did not turn its switch on" in log


@pytest.mark.slow
def test_chain_checks_fail_unbiased_comparator_without_trim(tmp_path):
    # No production trim, so the start-up run itself must catch the fault.
    output, log = patched_chain(tmp_path, "trim_low")
    assert "function_typical, met" not in output
    assert "comparator 1 does not switch once per half-cycle" in log or "more than 2% off" in log
