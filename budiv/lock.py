import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from budiv.waveform import WaveformError, crossings, read_wrdata

REFERENCE_HZ = 25e6
WINDOW_CYCLES = 8
TOLERANCE = 1e-3
START_OFFSET_V = 0.060
RUN_CYCLES = 56
BIAS_A = 20e-6
# ngspice caps its step at tstep, and 40 ps still puts 30 points in an 800 MHz period
STEP = "40p"

# Control levels of the coarse staircase, wider than the 0.3 to 0.75 V range so a corner's lock point is inside
COARSE_LEVELS = (0.25, 0.40, 0.55, 0.70, 0.85)
FINE_SPAN_V = 0.02
# the VCO converter's reference settles about 40 ns after en, and the ring starts 45 to 55 ns after it
START_NS = 70.0
SETTLE_NS = 8.0
COARSE_PERIODS = 12
FINE_PERIODS = 24
# The two-stage balancer takes about 1 us from enable to settle, so up and then dn are held on for 100 ns
# each after that.
PUMP_UP = (1000, 1100)
PUMP_DN = (1100, 1200)
PUMP_AVERAGE_NS = 50


# MEASUREMENT

def window_periods(reference_edges, vco_edges, window=WINDOW_CYCLES):
    """Mean VCO period in each window of `window` reference cycles, slid by one cycle from the first reference edge."""
    reference_edges, vco_edges = np.asarray(reference_edges, float), np.asarray(vco_edges, float)
    if reference_edges.size < window + 1:
        raise WaveformError(f"{reference_edges.size} reference edges, fewer than one window of {window} cycles")
    means = []
    for k in range(reference_edges.size - window):
        start, stop = reference_edges[k], reference_edges[k + window]
        inside = vco_edges[(vco_edges >= start) & (vco_edges < stop)]
        if inside.size < 2:
            raise WaveformError(f"no VCO edges in the window from {start:.4g} s")
        means.append((inside[-1] - inside[0]) / (inside.size - 1))
    return np.array(means)


def settle_cycles(reference_edges, vco_edges, ratio, window=WINDOW_CYCLES, tolerance=TOLERANCE):
    """End of the first window from which every later window holds the mean period within tolerance, in
    reference cycles from the first reference edge; None when the last window still misses."""
    reference_edges = np.asarray(reference_edges, float)
    reference_period = (reference_edges[-1] - reference_edges[0]) / (reference_edges.size - 1)
    error = np.abs(window_periods(reference_edges, vco_edges, window) * ratio / reference_period - 1)
    failing = np.nonzero(error > tolerance)[0]
    first = 0 if failing.size == 0 else failing[-1] + 1
    if first >= error.size:
        return None
    return int(first + window)


def cycle_error(reference_edges, vco_edges, ratio, cycles=16):
    """Largest error of the mean VCO period inside one reference cycle, over the last `cycles` cycles, as a
    fraction. A period-two oscillation at half the reference frequency passes the eight-cycle mean but not this."""
    reference_edges = np.asarray(reference_edges, float)
    if reference_edges.size < cycles + 1:
        raise WaveformError(f"{reference_edges.size} reference edges, fewer than {cycles} cycles")
    reference_period = (reference_edges[-1] - reference_edges[0]) / (reference_edges.size - 1)
    periods = window_periods(reference_edges[-1 - cycles:], vco_edges, window=1)
    return float(np.max(np.abs(periods * ratio / reference_period - 1)))


def start_sign(text):
    """The start's side of the locked voltage: 1 above, -1 below."""
    try:
        sign = int(float(text))
    except ValueError:
        raise WaveformError(f"start is 1 or -1, not {text!r}") from None
    if sign not in (1, -1):
        raise WaveformError(f"start is 1 or -1, not {text!r}")
    return sign


def model_error(model, transistors):
    """|model / transistors - 1| in percent, nan when either never settles."""
    if model is None or transistors is None:
        return float("nan")
    if transistors <= 0:
        raise WaveformError(f"settling of {transistors} cycles on transistors")
    return abs(model / transistors - 1) * 100


def locked_slice(time, reference_edges, cycles):
    """The samples of the last `cycles` reference cycles."""
    start = reference_edges[-1 - cycles]
    return (time >= start) & (time <= reference_edges[-1])


def average_power(time, supply_current, vdd, chosen):
    """Mean power from a supply whose current ngspice gives as negative while it delivers."""
    t, i = time[chosen], supply_current[chosen]
    if t.size < 2:
        raise WaveformError("no samples in the locked window")
    return -vdd * np.trapezoid(i, t) / (t[-1] - t[0])


def window_mean(time, value, start, stop):
    """Time average of value from start to stop."""
    chosen = (time >= start) & (time <= stop)
    if np.count_nonzero(chosen) < 2:
        raise WaveformError(f"no samples from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return float(np.trapezoid(value[chosen], time[chosen]) / (time[chosen][-1] - time[chosen][0]))


def ripple(value, chosen):
    picked = value[chosen]
    if picked.size < 2:
        raise WaveformError("no samples in the locked window")
    return float(picked.max() - picked.min())


def step_frequencies(time_edges, windows, least=4):
    """Mean frequency of the edges inside each (start, stop) window."""
    time_edges = np.asarray(time_edges, float)
    frequencies = []
    for start, stop in windows:
        inside = time_edges[(time_edges >= start) & (time_edges < stop)]
        if inside.size < least:
            raise WaveformError(f"{inside.size} edges from {start * 1e9:.1f} to {stop * 1e9:.1f} ns, fewer than {least}")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(frequencies)


def bracket(levels, frequencies, target):
    """Control voltage at which the staircase passes target, by linear interpolation between its two neighbours."""
    levels, frequencies = np.asarray(levels, float), np.asarray(frequencies, float)
    order = np.argsort(levels)
    levels, frequencies = levels[order], frequencies[order]
    if np.any(np.diff(frequencies) <= 0):
        raise WaveformError("frequency does not rise with control: " + ", ".join(f"{f / 1e6:.1f}" for f in frequencies))
    if not frequencies[0] <= target <= frequencies[-1]:
        raise WaveformError(f"{target / 1e6:.1f} MHz lies outside {frequencies[0] / 1e6:.1f} to "
                            f"{frequencies[-1] / 1e6:.1f} MHz over {levels[0]:.2f} to {levels[-1]:.2f} V")
    return float(np.interp(target, frequencies, levels))


def lock_point(levels, frequencies, target):
    """Control voltage for target and the slope there, from a parabola through three points around it."""
    levels, frequencies = np.asarray(levels, float), np.asarray(frequencies, float)
    if levels.size != 3 or frequencies.size != 3:
        raise WaveformError("the lock point needs exactly three levels")
    a, b, c = np.polyfit(levels, frequencies - target, 2)
    roots = np.roots([a, b, c]) if abs(a) > 0 else np.array([-c / b])
    roots = roots[np.isreal(roots)].real
    slopes = 2 * a * roots + b
    reach = FINE_SPAN_V * 2
    chosen = roots[(slopes > 0) & (roots > levels.min() - reach) & (roots < levels.max() + reach)]
    if chosen.size != 1:
        raise WaveformError(f"no single lock point near {levels.min():.3f} to {levels.max():.3f} V")
    vlock = float(chosen[0])
    return vlock, float(2 * a * vlock + b)


# DECKS

# The held dynamic nodes of the detector and divider have no DC path while en is low, and the operating point
# fails at ss_cold without a 1 TOhm shunt on every node.
SHUNT = ".option rshunt=1e12"

# The searches and the closed loop run at reltol=1e-3, against the configuration's 1e-4, and on the KLU solver,
# which halves their time. Both were checked against a run of this bench at 1e-4 on Sparse (see the design notes).
LOOSE = ".option reltol=1e-3 klu"

def stimulus(vdd, ratio, band):
    bits = [(ratio >> i) & 1 for i in range(6)]
    lines = ["vdd vdd 0 {vdd}", "vss vss 0 0", "iib 0 ibias dc 20u"]
    for i, bit in enumerate(bits):
        lines.append(f"vratio{i} ratiosrc{i} 0 {vdd * bit}")
        lines.append(f"rratio{i} ratiosrc{i} ratio{i} 1k")
    lines += [f"vband bandsrc 0 {vdd * band}", "rband bandsrc band 1k"]
    # en rises at once, so the .ic start voltage on the filter is not drawn to the preset while en is low
    lines += ["ven ensrc 0 pwl(0 0 0.1n {vdd})", "ren ensrc en 50"]
    return lines


def staircase(levels, dwell_ns):
    """PWL source of control levels, each held for its dwell after a 1 ns ramp, and each level's measuring window."""
    points, windows, t = [f"0 {levels[0]}"], [], 0.0
    for k, (level, dwell) in enumerate(zip(levels, dwell_ns)):
        if k:
            points.append(f"{t + 1:.4g}n {level}")
            t += 1
        windows.append(((t + SETTLE_NS) * 1e-9, (t + dwell) * 1e-9))
        t += dwell
        points.append(f"{t:.4g}n {level}")
    return "pwl(" + " ".join(points) + ")", windows, t * 1e-9


def search_deck(header, netlist, vdd, ratio, band, control, stop, output):
    """The VCO with its real loads and the divider, control driven by a staircase, started by en as in the loop."""
    return "\n".join([
        "* VCO search", f".include {header}", f".include {netlist}", SHUNT, LOOSE, *stimulus(vdd, ratio, band),
        "vreflow ref 0 0",
        f"vcontrol vctrl 0 {control}",
        "xbias vdd vss ibias en ib_cp ib_vco budiv_bias",
        "xctrl vdd vss ratio0 ratio1 ratio2 ratio3 ratio4 ratio5"
        " match_hi0 match_hi1 match_hi2 match_hi3 match_hi4 match_hi5 match_hi6 match_hi7"
        " match_lo0 match_lo1 match_lo2 match_lo3 match_lo4 match_lo5 match_lo6 match_lo7"
        " band unit2 unit3 unit4 unit5 budiv_ctrl",
        "xvco vdd vss vctrl band en ib_vco clk_vco budiv_vco",
        "xdiv vdd vss clk_vco en match_hi0 match_hi1 match_hi2 match_hi3 match_hi4 match_hi5 match_hi6 match_hi7"
        " match_lo0 match_lo1 match_lo2 match_lo3 match_lo4 match_lo5 match_lo6 match_lo7 frame budiv_div",
        "xpfd vdd vss ref frame en up upb dn dnb budiv_pfd",
        "xclkbuf vdd vss clk_vco en clk budiv_clkbuf",
        "cclk clk 0 50f", "cframe frame 0 20f",
        ".save v(clk_vco)",
        ".control", "set wr_singlescale", "set wr_vecnames", f"tran {STEP} {stop:.6g}", f"wrdata {output} v(clk_vco)",
        ".endc", ".end", ""])


def pump_deck(header, netlist, vdd, band, vcontrol, output):
    """The pump from the bias block, its output held at the lock point, first up and then dn held on."""
    return "\n".join([
        "* Pump current", f".include {header}", f".include {netlist}", SHUNT, *stimulus(vdd, 0, band),
        "xbias vdd vss ibias en ib_cp ib_vco budiv_bias",
        # the VCO converter's input diode stands in on ib_vco
        "XMLV ib_vco ib_vco vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        f"vup upsrc 0 pwl(0 0 {PUMP_UP[0]}n 0 {PUMP_UP[0] + 0.1}n {{vdd}} {PUMP_UP[1]}n {{vdd}} {PUMP_UP[1] + 0.1}n 0)",
        "rup upsrc up 50",
        f"vupb upbsrc 0 pwl(0 {{vdd}} {PUMP_UP[0]}n {{vdd}} {PUMP_UP[0] + 0.1}n 0 {PUMP_UP[1]}n 0 {PUMP_UP[1] + 0.1}n {{vdd}})",
        "rupb upbsrc upb 50",
        f"vdn dnsrc 0 pwl(0 0 {PUMP_DN[0]}n 0 {PUMP_DN[0] + 0.1}n {{vdd}} {PUMP_DN[1]}n {{vdd}} {PUMP_DN[1] + 0.1}n 0)",
        "rdn dnsrc dn 50",
        f"vdnb dnbsrc 0 pwl(0 {{vdd}} {PUMP_DN[0]}n {{vdd}} {PUMP_DN[0] + 0.1}n 0 {PUMP_DN[1]}n 0 {PUMP_DN[1] + 0.1}n {{vdd}})",
        "rdnb dnbsrc dnb 50",
        f"vout vctrl 0 {vcontrol:.6f}",
        "xcp vdd vss up upb dn dnb band en ib_cp vctrl budiv_cp",
        ".save i(vout)",
        ".control", "set wr_singlescale", "set wr_vecnames", f"tran 0.1n {PUMP_DN[1] + 1}n", f"wrdata {output} i(vout)",
        ".endc", ".end", ""])


# Every unit's C1 starts at the same voltage as vctrl, the unused ones too, since they follow vctrl through R
FILTER_NODES = ("xdut.vctrl",) + tuple(f"xdut.xlf.xu{unit}.vz" for unit in range(6))


def lock_deck(header, netlist, pll, vdd, ratio, band, vstart, first_edge, stop, output="lock.txt"):
    reference_delay = first_edge - 50e-12
    return "\n".join([
        "* Closed loop", f".include {header}", f".include {netlist}", f".include {pll}", SHUNT, LOOSE, *stimulus(vdd, ratio, band),
        f"vrefsrc refsrc 0 pulse(0 {vdd} {reference_delay:.6g} 100p 100p {0.5 / REFERENCE_HZ - 100e-12:.6g} {1 / REFERENCE_HZ:.6g})",
        "rref refsrc ref 50",
        "xdut vdd vss ref ibias en band ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 clk frame budiv_pll",
        "cclk clk 0 50f", "cframe frame 0 20f",
        # with no start voltage the loop starts from the preset that en low leaves on the filter
        *([".ic " + " ".join(f"v({node})={vstart:.6f}" for node in FILTER_NODES)] if vstart is not None else []),
        ".save v(ref) v(frame) v(xdut.clk_vco) v(xdut.vctrl) v(ibias) i(vdd)",
        ".control", "set wr_singlescale", "set wr_vecnames", f"tran {STEP} {stop}",
        f"wrdata {output} v(ref) v(frame) v(xdut.clk_vco) v(xdut.vctrl) v(ibias) i(vdd)", ".endc", ".end", ""])


# RUNS

def ngspice(folder, name, text):
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    bad = [line for line in (done.stdout + done.stderr).splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower() or "aborted" in line.lower()]
    if done.returncode != 0 or bad:
        raise SystemExit(f"ngspice failed in {log}: {bad[:2] or done.returncode}")


def run_staircase(folder, name, header, netlist, vdd, ratio, band, levels, periods):
    """VCO frequency at each control level of one run."""
    target = ratio * REFERENCE_HZ
    dwell = [SETTLE_NS + periods / target * 1e9 for _ in levels]
    dwell[0] += START_NS
    control, windows, stop = staircase(levels, dwell)
    ngspice(folder, name, search_deck(header, netlist, vdd, ratio, band, control, stop, f"{name}.txt"))
    time, (clock,) = read_wrdata(folder / f"{name}.txt", ["v(clk_vco)"])
    return step_frequencies(crossings(time, clock, vdd / 2, "rise"), windows)


def find_lock_point(folder, header, netlist, vdd, ratio, band):
    """Locked control voltage and Kvco there, from a coarse staircase and a fine one around its guess."""
    target = ratio * REFERENCE_HZ
    coarse = run_staircase(folder, "search_coarse", header, netlist, vdd, ratio, band, COARSE_LEVELS, COARSE_PERIODS)
    print("coarse staircase: " + ", ".join(f"{v:.2f} V {f / 1e6:.1f} MHz" for v, f in zip(COARSE_LEVELS, coarse)))
    try:
        guess = bracket(COARSE_LEVELS, coarse, target)
    except WaveformError as error:
        raise SystemExit(f"lock point search: {error}")
    levels = (guess - FINE_SPAN_V, guess, guess + FINE_SPAN_V)
    fine = run_staircase(folder, "search_fine", header, netlist, vdd, ratio, band, levels, FINE_PERIODS)
    try:
        return lock_point(levels, fine, target)
    except WaveformError as error:
        raise SystemExit(f"lock point search: {error}")


def pump_current(folder, header, netlist, vdd, band, vcontrol):
    """Up and down currents of the pump with its output at vcontrol."""
    ngspice(folder, "pump", pump_deck(header, netlist, vdd, band, vcontrol, "pump.txt"))
    time, (current,) = read_wrdata(folder / "pump.txt", ["i(vout)"])
    up = window_mean(time, current, (PUMP_UP[1] - PUMP_AVERAGE_NS) * 1e-9, PUMP_UP[1] * 1e-9)
    down = -window_mean(time, current, (PUMP_DN[1] - PUMP_AVERAGE_NS) * 1e-9, PUMP_DN[1] * 1e-9)
    return up, down


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    ratio, band = int(float(os.environ["SIGNOFF_RATIO"])), int(float(os.environ["SIGNOFF_BAND"]))
    # Start above the locked voltage, or below it where a row sets start=-1
    sign = start_sign(os.environ.get("SIGNOFF_START", "1"))
    pll = Path(__file__).resolve().parent.parent / "spice" / "budiv_pll.spice"

    # LOCK POINT
    vlock, kvco = find_lock_point(folder, header, netlist, vdd, ratio, band)
    vstart = vlock + sign * START_OFFSET_V
    up, down = pump_current(folder, header, netlist, vdd, band, vlock)
    print(f"kvco_ghz_v = {kvco / 1e9:.4f}")
    print(f"icp_up_ua = {up * 1e6:.3f}")
    print(f"icp_dn_ua = {down * 1e6:.3f}")

    # FIRST FRAME EDGE
    # A short run of the closed loop itself with ref held low gives the first frame edge exactly, since the
    # circuit is the same until ref first rises. A search run with vctrl held by a source put it 1 ns late.
    start_stop = 40e-9 + (ratio + 1) / (ratio * REFERENCE_HZ)
    ngspice(folder, "start", lock_deck(header, netlist, pll, vdd, ratio, band, vstart, 1.0, f"{start_stop:.6g}", "start.txt"))
    time, (frame,) = read_wrdata(folder / "start.txt", ["v(frame)"])
    frames = crossings(time, frame, vdd / 2, "rise")
    if frames.size < 1:
        raise SystemExit(f"no frame edge within {start_stop * 1e9:.0f} ns of enable")
    first_edge = float(frames[0])
    print(f"vlock_v = {vlock:.5f}")
    print(f"vstart_v = {vstart:.5f}")
    print(f"first_edge_ns = {first_edge * 1e9:.4f}")

    # CLOSED LOOP
    stop = first_edge + RUN_CYCLES / REFERENCE_HZ
    ngspice(folder, "lock", lock_deck(header, netlist, pll, vdd, ratio, band, vstart, first_edge, f"{stop:.6g}"))
    time, (reference, frame, clock, control, bias, supply) = read_wrdata(
        folder / "lock.txt", ["v(ref)", "v(frame)", "v(xdut.clk_vco)", "v(xdut.vctrl)", "v(ibias)", "i(vdd)"])
    reference_edges = crossings(time, reference, vdd / 2, "rise")
    vco_edges = crossings(time, clock, vdd / 2, "rise")
    settled = settle_cycles(reference_edges, vco_edges, ratio)
    chosen = locked_slice(time, reference_edges, 16)
    power = average_power(time, supply, vdd, chosen) + BIAS_A * float(np.mean(bias[chosen]))
    print(f"settle_cycles = {settled if settled is not None else 'nan'}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"ripple_mv = {ripple(control, locked_slice(time, reference_edges, 8)) * 1e3:.3f}")
    print(f"cycle_error_pct = {cycle_error(reference_edges, vco_edges, ratio) * 100:.4f}")
    frame_edges = crossings(time, frame, vdd / 2, "rise")
    print(f"start_phase_ps = {(frame_edges[0] - reference_edges[0]) * 1e12:.1f}")
    print(f"start_control_v = {float(np.interp(reference_edges[0], time, control)):.5f}")

    # LOOP MODEL
    # The model runs its own block runs at this corner and starts from this run's first edges and start voltage.
    # It is imported here because the model bench takes its decks' pieces from this module.
    from budiv.model_bench import model_settle
    model = model_settle(folder, header, netlist, vdd, ratio, band, reference_edges[0], frame_edges[0], vstart,
                         time[-1])
    print(f"model_settle_cycles = {model if model is not None else 'nan'}")
    print(f"model_error_pct = {model_error(model, settled):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
