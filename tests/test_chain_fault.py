# ============================================================================
# test_chain_fault.py  Chain testbench against an unbiased comparator
# ============================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "unbiased_comparator.patch"


@pytest.mark.slow
def test_chain_fails_with_unbiased_comparator(tmp_path):
    copy = tmp_path / "horvel"
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, check=True, capture_output=True, text=True).stdout.split()
    for name in files:
        target = copy / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, check=True)

    result = subprocess.run(["signoff", "sim", "signoff/horvel.toml", "chain", "--corner", "tt"],
                            cwd=copy, capture_output=True, text=True)
    output = result.stdout + result.stderr
    runs = list((copy / "build").rglob("chain/tt/run.log"))
    log = runs[0].read_text() if runs else ""
    print(output[-3000:])
    print(log[-3000:])
    assert "function_typical, met" not in output
    assert "comparator 1" in log + output
