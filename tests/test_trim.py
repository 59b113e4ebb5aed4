# ============================================================================
# test_trim.py        Production trim search on made-up trip tables
# ============================================================================

import csv
from pathlib import Path

import pytest

from horvel import trim

CASES = Path(__file__).parent / "cases"


def rows(name):
    with open(CASES / name) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return list(csv.DictReader(lines))


def make_tester(trip_of_code, calls):
    def switch_off_at_test(code):
        calls.append(code)
        return trip_of_code(code) > trim.TEST_OFFSET_MV
    return switch_off_at_test


@pytest.mark.parametrize("row", rows("trim_tables.csv"), ids=lambda row: "-".join(row.values()))
def test_search_lands_on_nearest_code(row):
    step = float(row["step_mv"])
    edge = int(row["edge_code"])
    # trip(edge) lies 'fraction' of a step below zero
    zero_shift = -float(row["fraction"]) * step - (edge + 0.5) * step

    def trip(code):
        return zero_shift + (code + 0.5) * step

    calls = []
    code, decisions = trim.search(make_tester(trip, calls))
    assert len(calls) == 5
    assert code == int(row["expected_code"])
    assert trip(code) / step == pytest.approx(float(row["expected_residual_steps"]), abs=1e-9)
    assert abs(trip(code)) <= 0.5 * step + 1e-9


@pytest.mark.parametrize("row", rows("trim_ends.csv"), ids=lambda row: row["zero_shift_trip_mv"])
def test_search_stops_at_range_end(row):
    step = float(row["step_mv"])
    zero_shift = float(row["zero_shift_trip_mv"])
    code, _ = trim.search(make_tester(lambda c: zero_shift + (c + 0.5) * step, []))
    assert code == int(row["expected_code"])


def test_first_decision_is_msb_at_code_zero():
    calls = []
    trim.search(make_tester(lambda c: (c + 0.5) * 2.8, calls))
    assert calls[0] == 0
    assert calls[1] in (-8, 8)


def test_pins_two_complement():
    assert trim.pins(0) == [0, 0, 0, 0, 0]
    assert trim.pins(-1) == [1, 1, 1, 1, 1]
    assert trim.pins(-16) == [0, 0, 0, 0, 1]
    assert trim.pins(15) == [1, 1, 1, 1, 0]
    assert trim.pins(5) == [1, 0, 1, 0, 0]
    for code in trim.CODES:
        assert trim.code_of(trim.pins(code)) == code


@pytest.mark.parametrize("bad", [16, -17])
def test_pins_reject_out_of_range(bad):
    with pytest.raises(ValueError):
        trim.pins(bad)


@pytest.mark.parametrize("bad", [[0, 1, 0], [0, 1, 2, 0, 0]])
def test_code_of_rejects_garbled_pins(bad):
    with pytest.raises(ValueError):
        trim.code_of(bad)
