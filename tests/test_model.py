import numpy as np
import pytest

from budiv.lock import settle_cycles
from budiv.model import (DiscreteLoop, EventLoop, Filter, ModelError, Noise, Parameters, Pump, Start, Unit, Vco,
                         band_ratios, continuous_margin, lock_from_enable, locked_figures, network,
                         random_period_jitter, unit_count, worst)

REFERENCE_HZ = 25e6
PERIOD = 1 / REFERENCE_HZ


def simple_filter(r, c, c2=None):
    """R in series with C on vctrl, as two fixed units, with C2 small enough to leave a second-order loop."""
    c2 = c * 1e-6 if c2 is None else c2
    unit = Unit(2 * r, c / 2, c2 / 4)
    return Filter(unit, unit, c2 / 2, total=2)


def plan_filter():
    fixed = Unit(40e3, 9e-12, 0.08e-12)
    switched = Unit(40e3, 9e-12, 0.08e-12, 300.0, 3e3, 0.9e-12, 0.02e-12)
    return Filter(fixed, switched, 0.04e-12)


def straight_vco(kvco=0.6e9, f_low=150e6):
    control = np.linspace(0.2, 0.9, 15)
    return Vco(control, f_low + kvco * (control - 0.2), start=50e-9, frame_phase=6.0)


def flat_pump(icp, idle=0.0, charge=0.0, reset=0.5e-9, mismatch=0.0):
    control = np.linspace(0.2, 0.9, 8)
    return Pump(control, np.full(8, icp * (1 + mismatch)), np.full(8, icp), idle, charge, reset)


def second_order_crossover(wn2, tau):
    """|L| = 1 for L(s) = wn^2 (1 + s tau) / s^2."""
    return np.sqrt((wn2 ** 2 * tau ** 2 + np.sqrt(wn2 ** 4 * tau ** 4 + 4 * wn2 ** 2)) / 2)


# DECODE

def test_unit_count_follows_the_band():
    assert [unit_count(n, 0) for n in (0, 1, 2, 10, 11, 12, 16)] == [3] * 7
    assert [unit_count(n, 1) for n in (16, 21, 22, 32, 63)] == [6] * 5


def test_band_ratios():
    assert band_ratios(0) == list(range(10, 17))
    assert band_ratios(1) == list(range(16, 33))


def test_worst_picks_in_either_order():
    rows = [(10, 60.0, 0.2), (12, 55.0, 0.4), (16, 58.0, 0.3)]
    for order in (rows, rows[::-1]):
        assert worst(order) == (55.0, 12, 0.4, 12)
    rows = [(10, 50.0, 0.2), (12, 55.0, 0.45)]
    for order in (rows, rows[::-1]):
        assert worst(order) == (50.0, 10, 0.45, 12)


# DISCRETE-TIME LOOP

def test_second_order_loop_margin_and_crossover():
    r, c, ratio, icp, kvco = 20e3, 18e-12, 12, 10e-6, 0.5e9
    net = network(simple_filter(r, c), 2)
    wn2, tau = icp * kvco / (ratio * c), r * c
    crossover = second_order_crossover(wn2, tau)
    pm, fc = continuous_margin(net, icp, kvco, ratio, delay=False)
    assert fc == pytest.approx(crossover / (2 * np.pi), rel=1e-3)
    assert pm == pytest.approx(np.degrees(np.arctan(crossover * tau)), abs=0.05)
    delayed, fc_delayed = continuous_margin(net, icp, kvco, ratio, delay=True)
    assert fc_delayed == pytest.approx(fc, rel=1e-3)
    assert delayed == pytest.approx(pm - np.degrees(crossover * PERIOD / 2), abs=0.05)
    # sampled a thousand times faster the discrete loop is the continuous one
    fast = DiscreteLoop(net, icp, kvco, ratio, reference_hz=1000 * REFERENCE_HZ)
    pm_fast, fc_fast = fast.margin()
    assert fc_fast == pytest.approx(fc, rel=2e-3)
    assert pm_fast == pytest.approx(pm, abs=0.1)


def test_gardner_limit_of_the_second_order_loop():
    """Gardner (Charge-Pump Phase-Lock Loops, 1980): stable while wn^2 < 4 / (T (T + 2 tau2))."""
    r, c, ratio, kvco = 20e3, 18e-12, 12, 0.5e9
    net = network(simple_filter(r, c), 2)
    limit = 4 / (PERIOD * (PERIOD + 2 * r * c)) * ratio * c / kvco
    at_limit = DiscreteLoop(net, limit, kvco, ratio)
    assert at_limit.half_rate_gain() == pytest.approx(1.0, abs=2e-3)
    assert max(abs(at_limit.poles())) == pytest.approx(1.0, abs=2e-3)
    assert max(abs(DiscreteLoop(net, 0.9 * limit, kvco, ratio).poles())) < 0.999
    assert max(abs(DiscreteLoop(net, 1.1 * limit, kvco, ratio).poles())) > 1.001
    assert DiscreteLoop(net, 1.1 * limit, kvco, ratio).margin()[0] < 1e-6


def test_half_rate_gain_of_the_second_order_loop():
    r, c, ratio, icp, kvco = 20e3, 18e-12, 12, 10e-6, 0.5e9
    loop = DiscreteLoop(network(simple_filter(r, c), 2), icp, kvco, ratio)
    expected = icp * kvco * PERIOD / ratio * (r / 2 + PERIOD / (4 * c))
    assert loop.half_rate_gain() == pytest.approx(expected, rel=1e-3)


def test_factor_of_two_and_sign_move_the_answer():
    net = network(plan_filter(), 2)
    base = DiscreteLoop(net, 16e-6, 0.6e9, 12)
    pm, fc = base.margin()
    for loop in (DiscreteLoop(net, 32e-6, 0.6e9, 12), DiscreteLoop(net, 16e-6, 1.2e9, 12)):
        assert loop.half_rate_gain() == pytest.approx(2 * base.half_rate_gain(), rel=1e-9)
        assert loop.margin()[1] > 1.5 * fc
        assert abs(loop.margin()[0] - pm) > 2
    swapped = DiscreteLoop(net, -16e-6, 0.6e9, 12)
    assert max(abs(swapped.poles())) > 1
    with pytest.raises(ModelError):
        swapped.margin()
    assert max(abs(base.poles())) < 1


def test_unused_units_load_vctrl_through_their_plates():
    flt = plan_filter()
    s = 2j * np.pi * 1e3
    two = network(flt, 2).impedance(s)[0]
    six = network(flt, 6).impedance(s)[0]
    # at 1 kHz the filter is its capacitors
    c_two = 1 / (s * two).real
    c_six = 1 / (s * six).real
    series = 9e-12 * 0.9e-12 / 9.9e-12 + 0.08e-12 * 0.02e-12 / 0.1e-12
    assert c_two == pytest.approx(2 * 9.08e-12 + 0.04e-12 + 4 * series, rel=1e-3)
    assert c_six == pytest.approx(6 * 9.08e-12 + 0.04e-12, rel=1e-3)


def test_garbled_filter_fails():
    with pytest.raises(ModelError):
        network(Filter(Unit(40e3, 9e-12, float("nan")), Unit(40e3, 9e-12, 0.1e-12, 300, 3e3, 1e-12, 1e-14), 0.04e-12), 2)
    with pytest.raises(ModelError):
        network(Filter(Unit(40e3, 9e-12, 0.1e-12), Unit(40e3, 9e-12, 0.1e-12, 300, 3e3, 0.0, 0.0), 0.04e-12), 2)
    with pytest.raises(ModelError):
        network(plan_filter(), 7)


# EVENT-TIMED LOOP

def parameters(icp=16e-6, kvco=0.6e9, **pump):
    return Parameters(flat_pump(icp, **pump), straight_vco(kvco), plan_filter(), preset=0.5)


def test_event_loop_follows_the_discrete_loop_at_a_small_offset():
    p = parameters()
    vlock, kvco = p.vco.lock_point(12 * REFERENCE_HZ)
    loop = EventLoop(p, 12, 2)
    offset = 0.002
    references, vco_edges = loop.run(Start(0.0, 0.0, vlock + offset), 30 * PERIOD)
    frame_error = vco_edges[11::12][:20] - references[1:21]
    discrete = DiscreteLoop(loop.net, 16e-6, kvco, 12)
    closed = discrete.transition - discrete.gain * np.outer(discrete.input, discrete.output)
    state = np.zeros(closed.shape[0])
    state[0] = offset
    state[loop.net.tops] = offset
    expected = []
    for _ in range(20):
        state = closed @ state
        expected.append(-kvco / 12 * PERIOD * state[-1])
    assert frame_error == pytest.approx(np.array(expected), rel=0.03, abs=2e-12)


def test_event_loop_settles_from_either_side():
    p = parameters()
    vlock, _ = p.vco.lock_point(12 * REFERENCE_HZ)
    counts = []
    for sign in (1, -1):
        references, vco_edges = EventLoop(p, 12, 2).run(Start(0.0, 0.0, vlock + sign * 0.06), 56 * PERIOD)
        counts.append(settle_cycles(references, vco_edges, 12))
    assert all(20 <= count <= 40 for count in counts)
    assert abs(counts[0] - counts[1]) <= 3


def test_event_loop_with_the_pump_reversed_never_settles():
    p = parameters(icp=-16e-6)
    vlock, _ = p.vco.lock_point(12 * REFERENCE_HZ)
    references, vco_edges = EventLoop(p, 12, 2).run(Start(0.0, 0.0, vlock + 0.06), 56 * PERIOD)
    assert settle_cycles(references, vco_edges, 12) is None


def test_larger_pump_settles_differently():
    counts = []
    for icp in (16e-6, 8e-6):
        p = parameters(icp=icp)
        vlock, _ = p.vco.lock_point(12 * REFERENCE_HZ)
        references, vco_edges = EventLoop(p, 12, 2).run(Start(0.0, 0.0, vlock + 0.06), 64 * PERIOD)
        counts.append(settle_cycles(references, vco_edges, 12))
    assert counts[1] is None or counts[1] > counts[0] + 3


def test_lock_from_enable_reaches_the_ratio():
    p = parameters()
    lock, references, vco_edges = lock_from_enable(p, 12, 0, 20e-9, settle_cycles)
    assert lock is not None and 0.3e-6 < lock < 3e-6
    last = vco_edges[vco_edges > references[-9]]
    assert (last[-1] - last[0]) / (last.size - 1) == pytest.approx(PERIOD / 12, rel=1e-3)


def test_aligned_charge_sets_a_static_offset():
    """At lock the net charge of each reset is cancelled by a pulse of charge / Icp."""
    p = parameters(charge=8e-15)
    vlock, _ = p.vco.lock_point(12 * REFERENCE_HZ)
    references, vco_edges = EventLoop(p, 12, 2).run(Start(0.0, 0.0, vlock), 80 * PERIOD)
    frames = vco_edges[11::12]
    offset = np.mean(frames[-8:] - references[1:frames.size + 1][-8:])
    assert offset == pytest.approx(-8e-15 / 16e-6, rel=0.05)


def test_aligned_charge_sets_the_ripple_and_the_period_jitter():
    c2 = 2 * 0.08e-12 + 0.04e-12 + 4 * 0.08e-12 * 0.02e-12 / 0.1e-12
    figures = [locked_figures(parameters(charge=q), 12, 0) for q in (0.0, 5e-15, 10e-15)]
    assert figures[0][0] < 0.05e-12 and figures[0][1] < 1e-3
    assert figures[2][1] == pytest.approx(2 * figures[1][1], rel=0.1)
    # the charge's dip on vctrl lasts charge / Icp before the reset restores it, so its effect on the period
    # grows as the square of the charge
    assert figures[2][0] == pytest.approx(4 * figures[1][0], rel=0.35)
    assert 0.7 * 10e-15 / c2 < figures[2][1] < 1.4 * 10e-15 / c2


# CURVES AND NOISE

def test_vco_curve_lock_point_and_slope():
    vco = straight_vco(0.6e9)
    vlock, slope = vco.lock_point(300e6)
    assert vlock == pytest.approx(0.45, abs=1e-6)
    assert slope == pytest.approx(0.6e9, rel=1e-6)
    with pytest.raises(ModelError):
        vco.lock_point(900e6)


def test_floor_of_the_curve_is_taken_flat():
    control = np.array([0.2, 0.25, 0.3, 0.35])
    vco = Vco(control, np.array([205.6e6, 205.1e6, 211.6e6, 227.0e6]))
    assert np.all(np.diff(vco.frequency) > 0)
    assert vco.frequency[1] == pytest.approx(205.6e6, abs=2)
    assert vco.lock_point(220e6)[0] == pytest.approx(Vco(control[1:], np.array([205.6e6, 211.6e6, 227.0e6])).lock_point(220e6)[0], abs=0.01)


def test_garbled_curves_fail():
    control = np.linspace(0.2, 0.9, 8)
    with pytest.raises(ModelError):
        Vco(control, np.full(8, 300e6))
    with pytest.raises(ModelError):
        Vco(control[:2], np.array([200e6, 300e6]))
    with pytest.raises(ModelError):
        Pump(control, np.full(8, np.nan), np.full(8, 16e-6), 0.0, 0.0, 0.5e-9)
    with pytest.raises(ModelError):
        Pump(control, np.full(8, 16e-6), np.full(7, 16e-6), 0.0, 0.0, 0.5e-9)


def test_white_frequency_noise_gives_the_known_period_jitter():
    """White frequency noise S_f, one-sided, gives sigma^2 = S_f T0^3 / 2 far above the loop's bandwidth."""
    f0, s_f, kvco = 800e6, 1e6, 1e9
    frequency = np.linspace(1e6, 100 * f0, 400001)
    noise = Noise(frequency, np.full(frequency.size, s_f / kvco ** 2), np.zeros(frequency.size), 0.0)
    net = network(plan_filter(), 4)
    jitter = random_period_jitter(noise, net, 1e-12, kvco, 32, f0)
    assert jitter == pytest.approx(np.sqrt(s_f / f0 ** 3 / 2), rel=0.01)
    doubled = Noise(frequency, 4 * noise.vco_input, noise.pump_output, 0.0)
    assert random_period_jitter(doubled, net, 1e-12, kvco, 32, f0) == pytest.approx(2 * jitter, rel=1e-6)
    with pytest.raises(ModelError):
        random_period_jitter(Noise(frequency[:1], noise.vco_input[:1], noise.pump_output[:1], 0.0), net, 1e-12,
                             kvco, 32, f0)


# BLOCK RESULTS

from budiv.model_bench import (BlockError, aligned_figures, fit_filter, instance, read_complex, read_totals,
                               rppd_noise, start_figures, unit_admittance)


def test_filter_fit_recovers_known_units():
    frequency = np.logspace(3, np.log10(3e9), 130)
    s = 2j * np.pi * frequency
    fixed = (40e3, 9e-12, 75e-15)
    switched = (41e3, 9.1e-12, 76e-15, 180.0, 900.0, 60e-15, 2.5e-15)
    y_fixed = unit_admittance(s, *fixed)
    y_on = unit_admittance(s, *switched)
    y_off = unit_admittance(s, *switched, on=False)
    y_whole = 2 * y_fixed + 4 * y_off + s * 10e-15
    load = -s * 50e-15
    bias = 1e9
    flt, trunk, inputs = fit_filter(frequency, *(1 / (y + 1 / bias) for y in (y_fixed, y_on, y_off, y_whole)), load)
    assert (flt.fixed.r, flt.fixed.c1, flt.fixed.c2) == pytest.approx(fixed, rel=1e-3)
    assert flt.switched.r == pytest.approx(41e3, rel=1e-3)
    assert flt.switched.r_switch1 == pytest.approx(180.0, rel=0.05)
    assert flt.switched.c_bottom1 == pytest.approx(60e-15, rel=0.01)
    assert flt.switched.c_bottom2 == pytest.approx(2.5e-15, rel=0.05)
    assert trunk == pytest.approx(10e-15, rel=0.02)
    assert inputs == pytest.approx(50e-15, rel=1e-3)
    assert flt.c_vctrl == pytest.approx(60e-15, rel=0.02)


def test_filter_fit_fails_on_a_garbled_unit():
    frequency = np.logspace(3, np.log10(3e9), 130)
    s = 2j * np.pi * frequency
    y_fixed = unit_admittance(s, 40e3, 9e-12, 75e-15)
    garbled = y_fixed * (1 + 0.5 * np.sin(np.log(frequency)))
    y_on = unit_admittance(s, 40e3, 9e-12, 75e-15, 180.0, 900.0, 60e-15, 2.5e-15)
    with pytest.raises(BlockError):
        fit_filter(frequency, 1 / garbled, 1 / y_on, 1 / y_on, 1 / y_fixed, -s * 50e-15)


def test_complex_columns_and_missing_ones(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency v(a) v(a) i(v1) i(v1)\n 1e3 1 2 3 4\n 1e4 5 6 7 8\n")
    frequency, (a, current) = read_complex(path, ["v(a)", "i(v1)"])
    assert frequency == pytest.approx([1e3, 1e4])
    assert a == pytest.approx([1 + 2j, 5 + 6j])
    assert current == pytest.approx([3 + 4j, 7 + 8j])
    with pytest.raises(BlockError):
        read_complex(path, ["v(b)"])
    path.write_text(" frequency v(a) v(a)\n 1e3 1\n")
    with pytest.raises(BlockError):
        read_complex(path, ["v(a)"])
    with pytest.raises(BlockError):
        read_complex(tmp_path / "none.txt", ["v(a)"])


def test_noise_summary_needs_the_rppd():
    log = "\n".join(["SUMMARY VCO", "onoise_total = 1e-5", "onoise_total_n.xvco.xrda.nr1 = 2e-6",
                     "onoise_total_m.xvco.xma1.m0 = 3e-6", "SUMMARY PUMP", "onoise_total = 4e-9", "SUMMARY END"])
    vco = read_totals(log, "SUMMARY VCO")
    assert vco["n.xvco.xrda.nr1"] == pytest.approx(2e-6)
    assert rppd_noise(vco, ["xvco.xrda"]) == [2e-6]
    with pytest.raises(BlockError):
        rppd_noise(read_totals(log, "SUMMARY PUMP"), ["xcp.xcore.xrz"])
    with pytest.raises(BlockError):
        read_totals("no summary here", "SUMMARY VCO")
    with pytest.raises(BlockError):
        rppd_noise({"n.xvco.xrda.nr1": 0.0}, ["xvco.xrda"])


def aligned_waveforms(charge=20e-15, idle=1e-9, overlap=0.5e-9, late=0.0):
    time_s = np.arange(280e-9, 410e-9, 10e-12)
    up = np.zeros(time_s.size)
    down = np.zeros(time_s.size)
    current = np.full(time_s.size, idle)
    for edge in (285e-9, 325e-9, 365e-9, 405e-9):
        up[(time_s >= edge) & (time_s < edge + overlap)] = 1.2
        down[(time_s >= edge + late) & (time_s < edge + overlap)] = 1.2
        pulse = (time_s >= edge) & (time_s < edge + 1e-9)
        current[pulse] += (charge - idle * 40e-9) / 1e-9
    return time_s, up, down, current


def test_aligned_figures_of_known_pulses():
    charge, reset, idle = aligned_figures(*aligned_waveforms(), 1.2)
    assert charge == pytest.approx(20e-15, rel=0.02)
    assert reset == pytest.approx(0.5e-9, abs=20e-12)
    assert idle == pytest.approx(1e-9, rel=1e-6)
    charge, reset, _ = aligned_figures(*aligned_waveforms(charge=-10e-15, late=0.2e-9), 1.2)
    assert charge == pytest.approx(-10e-15, rel=0.02)
    assert reset == pytest.approx(0.3e-9, abs=20e-12)


def test_aligned_figures_fail_without_pulses():
    time_s, up, down, current = aligned_waveforms()
    with pytest.raises(BlockError):
        aligned_figures(time_s, up, np.zeros(time_s.size), current, 1.2)
    with pytest.raises(BlockError):
        aligned_figures(time_s, np.zeros(time_s.size), down, current, 1.2)


def test_start_figures():
    vco_edges = 50e-9 + np.arange(40) / 300e6
    falls = vco_edges - 0.5 / 300e6
    start, phase = start_figures(np.r_[0.1e-9, vco_edges], falls, np.array([vco_edges[6] + 0.5 / 300e6]))
    assert start == pytest.approx(50e-9)
    assert phase == pytest.approx(6.5)
    with pytest.raises(BlockError):
        start_figures(vco_edges, falls, np.array([]))
    with pytest.raises(BlockError):
        start_figures(vco_edges[:2], falls[:2], np.array([60e-9]))
    with pytest.raises(BlockError):
        start_figures(vco_edges, np.array([]), np.array([60e-9]))


def test_instance_follows_the_netlist_ports(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt budiv_ctrl vdd vss ratio0 match_hi0\n+ band unit2\nx1 a b c d inv\n.ends\n")
    assert instance(netlist, "budiv_ctrl", "xctrl", {"unit2": "u2"}) == "xctrl vdd vss ratio0 match_hi0 band u2 budiv_ctrl"
    with pytest.raises(BlockError):
        instance(netlist, "budiv_div", "xdiv", {})


def test_model_bench_prints_every_figure(capsys):
    from budiv.model_bench import report
    frequency = np.logspace(3, 10, 71)
    p = parameters(charge=5e-15)
    p.noise = Noise(frequency, np.full(71, 1e-14), np.full(71, 1e-22), 0.02)
    report(p, {"vlock": p.vco.lock_point(300e6)[0], "inputs": 60e-15, "divider_input": 12e-15}, 12, 0)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    for name in ("lock_us", "pm_deg", "l_half_ref", "jitter_ps", "jitter_random_ps", "jitter_deterministic_ps",
                 "worst_pm_deg", "worst_l_half_ref", "icp_ua", "kvco_ghz_v", "units"):
        assert np.isfinite(float(printed[name])), name
    assert printed["units"] == "3"
    assert float(printed["worst_pm_deg"]) <= float(printed["pm_deg"])
