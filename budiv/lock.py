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
RUN_CYCLES = 66
BIAS_A = 20e-6
# ngspice caps its step at tstep, and 40 ps still puts 30 points in an 800 MHz period
STEP = "40p"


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


def ripple(value, chosen):
    picked = value[chosen]
    if picked.size < 2:
        raise WaveformError("no samples in the locked window")
    return float(picked.max() - picked.min())


# DECKS

# The held dynamic nodes of the detector and divider have no DC path while en is low, and the operating point
# fails at ss_cold without a 1 TOhm shunt on every node.
SHUNT = ".option rshunt=1e12"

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


def search_deck(header, netlist, vdd, ratio, band, vcontrol, stop):
    """The VCO with its real loads and the divider, control held at vcontrol, started by en as in the loop."""
    return "\n".join([
        "* VCO search", f".include {header}", f".include {netlist}", SHUNT, *stimulus(vdd, ratio, band),
        "vreflow ref 0 0",
        f"vcontrol vctrl 0 {vcontrol}",
        "xbias vdd vss ibias en ib_cp ib_vco budiv_bias",
        "xctrl vdd vss ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 word_hi0 word_hi1 word_hi2 word_hi3 word_hi4 word_hi5 word_hi6"
        " word_lo0 word_lo1 word_lo2 word_lo3 word_lo4 word_lo5 word_lo6 budiv_ctrl",
        "xvco vdd vss vctrl band en ib_vco clk_vco budiv_vco",
        "xdiv vdd vss clk_vco en word_hi0 word_hi1 word_hi2 word_hi3 word_hi4 word_hi5 word_hi6"
        " word_lo0 word_lo1 word_lo2 word_lo3 word_lo4 word_lo5 word_lo6 frame budiv_div",
        "xpfd vdd vss ref frame en up upb dn dnb budiv_pfd",
        "xclkbuf vdd vss clk_vco en clk budiv_clkbuf",
        "cclk clk 0 50f", "cframe frame 0 20f",
        ".save v(clk_vco) v(frame)",
        ".control", "set wr_singlescale", "set wr_vecnames", f"tran {STEP} {stop}", "wrdata search.txt v(clk_vco) v(frame)", ".endc", ".end", ""])


def lock_deck(header, netlist, pll, vdd, ratio, band, vstart, first_edge, stop, output="lock.txt"):
    reference_delay = first_edge - 50e-12
    return "\n".join([
        "* Closed loop", f".include {header}", f".include {netlist}", f".include {pll}", SHUNT, *stimulus(vdd, ratio, band),
        f"vrefsrc refsrc 0 pulse(0 {vdd} {reference_delay:.6g} 100p 100p {0.5 / REFERENCE_HZ - 100e-12:.6g} {1 / REFERENCE_HZ:.6g})",
        "rref refsrc ref 50",
        "xdut vdd vss ref ibias en band ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 clk frame budiv_pll",
        "cclk clk 0 50f", "cframe frame 0 20f",
        f".ic v(xdut.vctrl)={vstart:.6f} v(xdut.xlf.vz)={vstart:.6f}",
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


def run_search(folder, header, netlist, vdd, ratio, band, vcontrol):
    """Frequency at a held control voltage and the first frame edge after enable."""
    periods = 24
    stop = 20e-9 + periods * 1.25 / (ratio * REFERENCE_HZ) + 2 * ratio / (ratio * REFERENCE_HZ) + 2e-9 * ratio
    name = f"search_{vcontrol:.4f}".replace(".", "p")
    ngspice(folder, name, search_deck(header, netlist, vdd, ratio, band, vcontrol, f"{stop:.4g}"))
    time, (clock, frame) = read_wrdata(folder / "search.txt", ["v(clk_vco)", "v(frame)"])
    edges = crossings(time, clock, vdd / 2, "rise")
    frames = crossings(time, frame, vdd / 2, "rise")
    if edges.size < periods or frames.size < 1:
        raise SystemExit(f"VCO at {vcontrol:.3f} V gave {edges.size} edges and {frames.size} frame edges")
    steady = edges[edges.size // 2:]
    return (steady.size - 1) / (steady[-1] - steady[0]), frames[0]


def find_lock_voltage(folder, header, netlist, vdd, ratio, band):
    target = ratio * REFERENCE_HZ
    points = {}
    for vcontrol in (0.35, 0.55, 0.75):
        points[vcontrol] = run_search(folder, header, netlist, vdd, ratio, band, vcontrol)[0]
    for _ in range(4):
        ordered = sorted(points)
        below = [v for v in ordered if points[v] <= target]
        above = [v for v in ordered if points[v] > target]
        if not below or not above:
            raise SystemExit(f"no control voltage in {ordered[0]}..{ordered[-1]} V gives {target / 1e6:.0f} MHz: "
                             + ", ".join(f"{v:.3f} V {points[v] / 1e6:.1f} MHz" for v in ordered))
        low, high = below[-1], above[0]
        guess = low + (target - points[low]) * (high - low) / (points[high] - points[low])
        if min(abs(guess - v) for v in points) < 2e-4:
            break
        points[guess] = run_search(folder, header, netlist, vdd, ratio, band, guess)[0]
    ordered = sorted(points)
    return float(np.interp(target, [points[v] for v in ordered], ordered))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    ratio, band = int(float(os.environ["SIGNOFF_RATIO"])), int(float(os.environ["SIGNOFF_BAND"]))
    pll = Path(__file__).resolve().parent.parent / "spice" / "budiv_pll.spice"

    # LOCKED CONTROL VOLTAGE
    vlock = find_lock_voltage(folder, header, netlist, vdd, ratio, band)
    vstart = vlock + START_OFFSET_V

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
    frame_edges = crossings(time, frame, vdd / 2, "rise")
    print(f"start_phase_ps = {(frame_edges[0] - reference_edges[0]) * 1e12:.1f}")
    print(f"start_control_v = {float(np.interp(reference_edges[0], time, control)):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
