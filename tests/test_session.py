# ============================================================================
# test_session.py     ngspice sessions on small RC decks
# ============================================================================

import math
import os
import signal

import numpy as np
import pytest

from horvel import circuit
from horvel.bench import Bench
from horvel.circuit import Conditions
from horvel.spice import Session, SimulationError, read_table

TAU = 1e-6

RC_DECK = """rc step
V1 in 0 PWL(0 0 1n 1)
R1 in out 1k
C1 out 0 1n
.end
"""


def step_run(session, name, amplitude):
    data = session.workdir / f"{name}.txt"
    settings = circuit.alter(f"V1 in 0 PWL(0 0 1n {amplitude:g})")
    session.run(circuit.commands("tran 10n 3u 0 10n", ["v(out)"], data.name, settings) + ["destroy all"], name)
    table = read_table(data, ["v(out)"])
    return table["time"], table["v(out)"]


def at_one_tau(time, volts):
    return np.interp(TAU + 0.5e-9, time, volts)


@pytest.fixture
def session(tmp_path):
    session = Session(RC_DECK, "rc", tmp_path)
    yield session
    session.close()


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def test_rc_step_at_one_time_constant(session):
    time, volts = step_run(session, "step", 1.0)
    assert at_one_tau(time, volts) == pytest.approx(1 - math.exp(-1), abs=2e-3)
    assert (session.workdir / "step.cmd").is_file()
    assert "No. of Data Rows" in (session.workdir / "step.log").read_text()


def test_two_runs_keep_their_own_values(session):
    first = step_run(session, "first", 2.0)
    second = step_run(session, "second", -1.0)
    assert at_one_tau(*first) == pytest.approx(2 * (1 - math.exp(-1)), abs=4e-3)
    assert at_one_tau(*second) == pytest.approx(-(1 - math.exp(-1)), abs=2e-3)
    # the second run starts from its own operating point, not the first run's end
    assert second[1][0] == pytest.approx(0.0, abs=1e-9)


def test_dc_source_by_alter(tmp_path):
    session = Session("divider\nV2 top 0 1\nR1 top mid 1k\nR2 mid 0 1k\n.end\n", "divider", tmp_path)
    try:
        for volts in (3.0, -0.8):
            session.run(circuit.alter(f"V2 top 0 {volts:g}") + ["op", "print v(mid)"], f"op_{volts:g}")
            log = (tmp_path / f"op_{volts:g}.log").read_text()
            assert float(log.split("v(mid) =")[1].split()[0]) == pytest.approx(volts / 2, rel=1e-6)
    finally:
        session.close()


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_garbled_command_raises(session):
    with pytest.raises(SimulationError, match="no such command"):
        session.run(["trna 10n 3u"], "garbled")
    assert not session.open


def test_fatal_line_raises(session):
    with pytest.raises(SimulationError, match="no such device"):
        session.run(circuit.alter("Vmissing a 0 1"), "missing")


def test_missing_vector_raises(session):
    with pytest.raises(SimulationError, match="no such vector"):
        session.run(circuit.commands("tran 10n 1u", ["v(out)"], "out.txt") + ["wrdata nowhere.txt v(nowhere)"],
                    "nowhere")


def test_early_exit_raises(session):
    with pytest.raises(SimulationError, match="ngspice ended"):
        session.run(["quit"], "quit")
    with pytest.raises(SimulationError, match="closed"):
        session.run(["op"], "after")


def test_killed_ngspice_raises(session):
    os.kill(session.process.pid, signal.SIGKILL)
    session.process.wait()
    with pytest.raises(SimulationError, match="ngspice ended with -9"):
        session.run(["op"], "killed")


def test_broken_deck_raises(tmp_path):
    with pytest.raises(SimulationError, match="unknown subckt"):
        Session("broken\nX1 a 0 nothing\nR1 a 0 1k\n.end\n", "broken", tmp_path)


# ----------------------------------------------------------------------------
# Source lines
# ----------------------------------------------------------------------------

def test_alter_commands():
    assert circuit.alter("Vtrim1_0 trim1_0 0 1.2") == ["alter @vtrim1_0[dc] = 1.2"]
    assert circuit.alter("Vtest1 ts1 0 PWL(0 0 2.5e-07 1.95)") == ["alter @vtest1[pwl] = [ 0 0 2.5e-07 1.95 ]"]
    assert circuit.alter("Vpiezo sp ac2 SIN(0 2.4 1e+06 0 0 0)") == ["alter @vpiezo[sin] = [ 0 2.4 1e+06 0 0 0 ]"]
    assert circuit.alter("Rload vout 0 12000") == []
    assert circuit.alter("Bvref vrefs 0 V = min(0.6, 0.5 * max(v(vrect), 0))") == []


def test_session_form_drops_only_source_values():
    assert circuit.session_form("Vtrim1_0 trim1_0 0 0") == circuit.session_form("Vtrim1_0 trim1_0 0 1.2")
    assert circuit.session_form("Vtest1 ts1 0 PWL(0 0 1 1)") != circuit.session_form("Vtest1 ts1 0 SIN(0 1 1 0 0 0)")
    assert circuit.session_form("Rtrim1_0 trim1_0 vout 1k") != circuit.session_form("Rtrim1_0 trim1_0 0 1k")


# ----------------------------------------------------------------------------
# Bench runs
# ----------------------------------------------------------------------------

def rc_bench(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* no models\n")
    netlist.write_text("* no cells\n")
    conditions = Conditions(header, netlist, tmp_path / "run", 1.8, 27.0, 0.6, "tt")
    instance = circuit.Instance(["R1 in out 1k", "C1 out 0 1n", "R2 top mid 1k", "R3 mid 0 1k"], ("out", "out"))
    return Bench(conditions, instance)


def test_bench_shares_one_session_per_netlist(tmp_path):
    with rc_bench(tmp_path) as bench:
        results = []
        for amplitude, volts in ((1.0, 2.0), (-2.0, 0.5)):
            sources = [f"V1 in 0 PWL(0 0 1n {amplitude:g})", f"V2 top 0 {volts:g}"]
            table = bench.transient("rc", sources, 3e-6, ["v(out)", "v(mid)"])
            results.append((at_one_tau(table["time"], table["v(out)"]), table["v(mid)"][-1]))
        assert len(bench.sessions) == 1
        first = next(iter(bench.sessions.values())).process

        table = bench.transient("hot", sources, 3e-6, ["v(out)"], temp=80.0)
        assert len(bench.sessions) == 1
        assert first.poll() is not None
        processes = [first] + [session.process for session in bench.sessions.values()]

    assert results[0] == pytest.approx((1 - math.exp(-1), 1.0), abs=3e-3)
    assert results[1] == pytest.approx((-2 * (1 - math.exp(-1)), 0.25), abs=6e-3)
    assert all(process.poll() is not None for process in processes)
    assert len(list((tmp_path / "run").glob("*_session.sp"))) == 2


@pytest.mark.parametrize("level, end", [(0.6, TAU * math.log(1 / 0.4)), (0.3, 0.5e-6)])
def test_run_ends_once_all_its_conditions_hold(tmp_path, level, end):
    with rc_bench(tmp_path) as bench:
        sources = ["V1 in 0 PWL(0 0 1n 1)", "V2 top 0 1"]
        table = bench.transient("rc", sources, 3e-6, ["v(out)"], stop_when=["time > 0.5u", f"v(out) > {level}"])
    assert table["time"][-1] == pytest.approx(end, abs=15e-9)
    assert table["v(out)"][-1] > level


def test_paused_run_resumes_where_it_stopped(tmp_path):
    with rc_bench(tmp_path) as bench:
        sources = ["V1 in 0 PWL(0 0 1n 1)", "V2 top 0 1"]
        first = bench.transient("rc", sources, 3e-6, ["v(out)"], pause_at=1e-6)
        middle = bench.resume(2e-6)
        whole = bench.resume()
    assert 1e-6 < first["time"][-1] < 1.02e-6
    assert 2e-6 < middle["time"][-1] < 2.02e-6
    assert whole["time"][-1] == pytest.approx(3e-6)
    assert np.interp(2.5e-6, whole["time"], whole["v(out)"]) == pytest.approx(1 - math.exp(-2.5), abs=3e-3)
    assert np.all(np.diff(whole["time"]) > 0)


def test_resume_needs_a_paused_run(tmp_path):
    with rc_bench(tmp_path) as bench:
        bench.transient("rc", ["V1 in 0 PWL(0 0 1n 1)", "V2 top 0 1"], 1e-6, ["v(out)"])
        with pytest.raises(SimulationError):
            bench.resume()


def test_instance_sources_set_by_alter(tmp_path):
    with rc_bench(tmp_path) as bench:
        bench.instance.append("V3 low 0 1")
        bench.instance.append("R4 low 0 1k")
        first = bench.transient("rc", ["V1 in 0 PWL(0 0 1n 1)", "V2 top 0 1"], 1e-6, ["v(low)"])
        bench.instance[-2] = "V3 low 0 0.25"
        second = bench.transient("rc", ["V1 in 0 PWL(0 0 1n 1)", "V2 top 0 1"], 1e-6, ["v(low)"])
        assert len(bench.sessions) == 1
    assert first["v(low)"][-1] == pytest.approx(1.0)
    assert second["v(low)"][-1] == pytest.approx(0.25)


def test_bench_reopens_a_closed_netlist_alike(tmp_path):
    with rc_bench(tmp_path) as bench:
        sources = ["V1 in 0 PWL(0 0 1n 1)", "V2 top 0 1"]
        first = bench.transient("rc", sources, 3e-6, ["v(out)"])
        bench.transient("hot", sources, 3e-6, ["v(out)"], temp=80.0)
        again = bench.transient("rc", sources, 3e-6, ["v(out)"])
        assert len(bench.sessions) == 1
    assert np.array_equal(first["time"], again["time"])
    assert np.array_equal(first["v(out)"], again["v(out)"])

