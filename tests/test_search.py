# ============================================================================
# test_search.py      Amplitude search on made-up storage currents
# ============================================================================

import pytest

from horvel.bench import first_amplitude, paper_amplitude, secant


def storage_current(target, slope):
    return lambda amplitude: ((amplitude - target) * slope, None)


@pytest.mark.parametrize("target, slope", [(2.44, 66e-6), (2.30, 90e-6), (2.52, 40e-6)])
def test_secant_finds_amplitude(target, slope):
    history = secant(storage_current(target, slope), 2.40, 60e-6, 4, 0.5e-6)
    amplitude, current, _ = history[-1]
    assert abs(current) <= 0.5e-6
    assert amplitude == pytest.approx(target, abs=0.5e-6 / slope)


def test_secant_stops_at_run_count():
    calls = []

    def never_settles(amplitude):
        calls.append(amplitude)
        return (1e-6 if len(calls) % 2 else -1e-6), None

    history = secant(never_settles, 2.4, 60e-6, 4, 1e-9)
    assert len(calls) == 4
    assert len(history) == 4


def test_secant_stops_when_first_point_is_good():
    history = secant(storage_current(2.40, 60e-6), 2.40, 60e-6, 4, 0.5e-6)
    assert len(history) == 1


def test_secant_moves_the_right_way_for_either_sign():
    low = secant(storage_current(2.50, 60e-6), 2.40, 60e-6, 2, 1e-9)
    high = secant(storage_current(2.30, 60e-6), 2.40, 60e-6, 2, 1e-9)
    assert low[1][0] > 2.40
    assert high[1][0] < 2.40


def test_paper_amplitude_follows_the_plan_points():
    assert paper_amplitude(1.6) == pytest.approx(2.40)
    assert paper_amplitude(1.9) == pytest.approx(2.74)


def test_search_starts_near_the_found_amplitudes():
    assert first_amplitude(1.6, True) == pytest.approx(2.45)
    assert first_amplitude(1.9, True) == pytest.approx(2.80)
    assert first_amplitude(1.9, False) == pytest.approx(2.17)
    assert first_amplitude(1.6, False) < first_amplitude(1.6, True)
