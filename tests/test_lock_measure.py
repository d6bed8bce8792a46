import numpy as np
import pytest

from budiv.lock import (average_power, bracket, cycle_error, lock_point, locked_slice, model_error, ripple, settle_cycles, start_sign,
                        step_frequencies, window_mean, window_periods)
from budiv.enable import peak_frequency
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


# LOCK POINT SEARCH

def test_step_frequencies_of_two_known_clocks():
    first = np.arange(0, 100e-9, 1 / 300e6)
    second = 100e-9 + np.arange(0, 100e-9, 1 / 400e6)
    edges = np.concatenate([first, second])
    found = step_frequencies(edges, [(5e-9, 95e-9), (105e-9, 195e-9)])
    assert found == pytest.approx([300e6, 400e6], rel=1e-9)


def test_step_with_too_few_edges_fails():
    with pytest.raises(WaveformError):
        step_frequencies(np.array([1e-9, 2e-9, 3e-9]), [(0, 10e-9)])


def test_bracket_interpolates_in_either_order():
    levels, frequencies = [0.3, 0.5, 0.7], [200e6, 300e6, 500e6]
    assert bracket(levels, frequencies, 400e6) == pytest.approx(0.6)
    assert bracket(levels[::-1], frequencies[::-1], 250e6) == pytest.approx(0.4)


def test_bracket_fails_outside_the_range_or_on_a_falling_curve():
    with pytest.raises(WaveformError):
        bracket([0.3, 0.5, 0.7], [200e6, 300e6, 500e6], 600e6)
    with pytest.raises(WaveformError):
        bracket([0.3, 0.5, 0.7], [200e6, 300e6, 250e6], 260e6)


def curve(v):
    """A compressive VCO curve, 300 MHz at 0.45 V with 0.6 GHz/V there."""
    return 300e6 + 0.6e9 * (v - 0.45) - 0.5e9 * (v - 0.45) ** 2


def test_lock_point_of_a_known_parabola():
    levels = np.array([0.43, 0.45, 0.47]) + 0.004
    vlock, slope = lock_point(levels, curve(levels), 300e6)
    assert vlock == pytest.approx(0.45, abs=1e-9)
    assert slope == pytest.approx(0.6e9, rel=1e-6)
    reverse = lock_point(levels[::-1], curve(levels[::-1]), 300e6)
    assert reverse == pytest.approx((vlock, slope), rel=1e-9)


def test_lock_point_far_from_its_levels_fails():
    levels = np.array([0.60, 0.62, 0.64])
    with pytest.raises(WaveformError):
        lock_point(levels, curve(levels), 300e6)
    with pytest.raises(WaveformError):
        lock_point(levels[:2], curve(levels[:2]), 300e6)


def test_window_mean_of_a_step():
    time = np.linspace(0, 400e-9, 4001)
    current = np.where(time < 300e-9, 12e-6, -24e-6)
    assert window_mean(time, current, 250e-9, 295e-9) == pytest.approx(12e-6, rel=1e-3)
    assert window_mean(time, current, 305e-9, 400e-9) == pytest.approx(-24e-6, rel=1e-3)
    with pytest.raises(WaveformError):
        window_mean(time, current, 500e-9, 600e-9)


# FROM ENABLE

def test_peak_frequency_finds_the_fastest_run():
    slow = np.arange(0, 100e-9, 1 / 400e6)
    fast = slow[-1] + np.arange(1, 41) / 900e6
    late = fast[-1] + np.arange(1, 41) / 500e6
    edges = np.concatenate([slow, fast, late])
    assert peak_frequency(edges) == pytest.approx(900e6, rel=1e-9)
    assert peak_frequency(edges[::-1][::-1]) == pytest.approx(900e6, rel=1e-9)
    early = np.concatenate([np.arange(0, 40) / 900e6, 40 / 900e6 + np.arange(1, 200) / 400e6])
    assert peak_frequency(early) == pytest.approx(900e6, rel=1e-9)


def test_peak_frequency_needs_edges():
    with pytest.raises(ValueError):
        peak_frequency(np.arange(5) * 1e-9)


# SINGLE-CYCLE ERROR

def test_alternating_error_passes_the_mean_but_not_the_cycle_error():
    errors = {c: (0.2 if c % 2 else -0.2) for c in range(66)}
    reference, vco = edges(16, errors)
    assert cycle_error(reference, vco, 16) == pytest.approx(0.2, rel=0.05)
    assert np.max(np.abs(window_periods(reference, vco) * 16 / REFERENCE - 1)) < 0.2 / 4


def test_cycle_error_takes_the_largest_of_either_sign():
    for first, second in ((0.01, -0.03), (-0.03, 0.01)):
        reference, vco = edges(12, {55: first, 60: second})
        assert cycle_error(reference, vco, 12) == pytest.approx(0.03, rel=0.05)


def test_cycle_error_looks_at_the_last_cycles_only():
    reference, vco = edges(12, {10: 0.05, 62: 0.002})
    assert cycle_error(reference, vco, 12) == pytest.approx(0.002, rel=0.05)
    assert cycle_error(reference, vco, 12, cycles=60) == pytest.approx(0.05, rel=0.05)


def test_cycle_error_needs_enough_cycles():
    with pytest.raises(WaveformError):
        cycle_error(np.arange(10) * REFERENCE, np.arange(400) * 1e-9, 12)


def test_start_sign():
    assert start_sign("1") == 1
    assert start_sign("-1.0") == -1
    for text in ("0", "2", "below", ""):
        with pytest.raises(WaveformError):
            start_sign(text)


def test_model_error_either_way():
    assert model_error(30, 40) == pytest.approx(25.0)
    assert model_error(40, 30) == pytest.approx(33.333, rel=1e-4)
    assert np.isnan(model_error(None, 30))
    assert np.isnan(model_error(30, None))
    with pytest.raises(WaveformError):
        model_error(30, 0)
