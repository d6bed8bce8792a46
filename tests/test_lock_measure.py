import numpy as np
import pytest

from budiv.lock import average_power, locked_slice, ripple, settle_cycles, window_periods
from budiv.waveform import WaveformError

REFERENCE = 40e-9


def edges(ratio, errors, cycles=66):
    """VCO edges whose period is off by errors[c] (a fraction) during reference cycle c."""
    reference = np.arange(cycles + 1) * REFERENCE
    times, t = [], 0.0
    while t < reference[-1]:
        times.append(t)
        t += REFERENCE / ratio * (1 + errors.get(int(t // REFERENCE), 0.0))
    return reference, np.array(times)


def test_settles_at_the_end_of_the_first_clean_window():
    reference, vco = edges(12, {c: 0.02 for c in range(20)})
    assert settle_cycles(reference, vco, 12) == 28


def test_tolerance_sets_the_count():
    reference, vco = edges(12, {c: 0.005 for c in range(20)})
    assert settle_cycles(reference, vco, 12) == 27
    assert settle_cycles(reference, vco, 12, tolerance=2e-3) == 25


def test_a_later_miss_moves_the_count():
    errors = {c: 0.02 for c in range(11)} | {40: 0.02, 41: 0.02}
    reference, vco = edges(32, errors)
    assert settle_cycles(reference, vco, 32) == 50


def test_slow_and_fast_misses_count_alike():
    for sign in (1, -1):
        reference, vco = edges(12, {c: sign * 0.02 for c in range(20)})
        assert settle_cycles(reference, vco, 12) == 28


def test_wrong_ratio_never_settles():
    reference, vco = edges(12, {})
    assert settle_cycles(reference, vco, 12) == 8
    assert settle_cycles(reference, vco, 24) is None


def test_window_mean_is_the_period():
    reference, vco = edges(10, {})
    assert window_periods(reference, vco) == pytest.approx(np.full(59, REFERENCE / 10), rel=1e-9)


def test_too_few_edges_fail():
    with pytest.raises(WaveformError):
        window_periods(np.arange(5) * REFERENCE, np.arange(100) * 1e-9)
    with pytest.raises(WaveformError):
        window_periods(np.arange(20) * REFERENCE, np.array([1e-9]))


def test_power_of_a_known_current():
    time = np.linspace(0, 1e-6, 1001)
    current = np.where(time < 0.5e-6, -2e-3, -1e-3)
    chosen = time >= 0.5e-6
    assert average_power(time, current, 1.2, chosen) == pytest.approx(1.2e-3, rel=1e-6)
    assert average_power(time, -current, 1.2, chosen) == pytest.approx(-1.2e-3, rel=1e-6)


def test_ripple_in_the_locked_window_only():
    time = np.linspace(0, 1e-6, 10001)
    value = 0.5 + np.where(time < 0.5e-6, 0.1, 0.002) * np.sin(2 * np.pi * 25e6 * time)
    reference = np.arange(0, 1e-6 + 1e-12, REFERENCE)
    chosen = locked_slice(time, reference, 8)
    assert ripple(value, chosen) == pytest.approx(0.004, rel=1e-3)
    assert ripple(value[::-1], chosen[::-1]) == pytest.approx(0.004, rel=1e-3)


def test_empty_window_fails():
    with pytest.raises(WaveformError):
        ripple(np.zeros(4), np.zeros(4, bool))
