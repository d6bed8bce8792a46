import os
import re
import sys
import time
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from budiv.lock import SHUNT, START_NS, SETTLE_NS, ngspice, settle_cycles, step_frequencies
from budiv.model import (BAND_HZ, REFERENCE_HZ, EventLoop, Filter, ModelError, Noise, Parameters, Pump, Start,
                         Unit, Vco, band_rows, continuous_margin, lock_from_enable, locked_figures, loop_at,
                         random_period_jitter, unit_count, worst)
from budiv.waveform import WaveformError, crossings, read_wrdata

PUMP_LEVELS = (0.15, 1.0, 0.05)
VCO_LEVELS = np.round(np.arange(0.20, 0.901, 0.05), 3)
VCO_PERIODS = 12
# near the knee the converter runs on little current and settles slowly after a step
CURVE_SETTLE_NS = 15.0
# the first reference edge of the lock from enable, as in the enable bench
FIRST_REFERENCE_S = 20e-9
ALIGNED_STOP_NS = 410
FILTER_SWEEP = "dec 20 1k 3g"
NOISE_SWEEP = "dec 10 1k 10g"
# block runs share the lock bench's folder when it calls the model
PREFIX = "model_"
# a fit leaving more than this relative error on a unit's admittance fails
FIT_TOLERANCE = 0.03


class BlockError(ModelError):
    pass


# READING

def read_complex(path, names):
    """Columns of a wrdata file of an .ac run, where each vector takes a real and an imaginary column."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise BlockError(f"{path}: {error}") from None
    vectors = header[1::2]
    if rows.size == 0 or rows.shape[1] != 1 + 2 * len(vectors) or header[1::2] != header[2::2]:
        raise BlockError(f"{path}: {rows.shape[1] if rows.size else 0} columns under {header}")
    if not np.all(np.isfinite(rows)):
        raise BlockError(f"{path}: a value is not finite")
    columns = {name.lower(): rows[:, 1 + 2 * i] + 1j * rows[:, 2 + 2 * i] for i, name in enumerate(vectors)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise BlockError(f"{path}: no column {', '.join(missing)}")
    return rows[:, 0], [columns[name.lower()] for name in names]


def read_totals(text, marker, prefix="onoise_total_"):
    """Integrated output noise of each device, from the summary printed after marker in a .noise run's log."""
    if marker not in text:
        raise BlockError(f"no {marker} in the noise log")
    found = {}
    for line in text.split(marker, 1)[1].split("SUMMARY", 1)[0].splitlines():
        match = re.match(rf"^{prefix}(\S+) = (\S+)$", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    if not found:
        raise BlockError(f"no noise summary after {marker}")
    return found


def rppd_noise(totals, resistors):
    """Total output noise of the named rppd devices, which must all be in the summary and make noise."""
    values = []
    for name in resistors:
        key = next((k for k in totals if k.lower() == f"n.{name}.nr1".lower()), None)
        if key is None or not totals[key] > 0:
            raise BlockError(f"rppd {name} makes no noise in the summary")
        values.append(totals[key])
    return values


# DECKS

def instance(netlist, cell, name, nets):
    """An instance of cell with its ports named as in the netlist's own .subckt line, each mapped through nets."""
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*(?:\n\+[^\n]*)*)", text, re.M | re.I)
    if match is None:
        raise BlockError(f"{netlist}: no subcircuit {cell}")
    ports = match.group(1).replace("\n+", " ").split()
    return f"{name} " + " ".join(nets.get(port, port) for port in ports) + f" {cell}"


def head(title, header, netlist):
    return [f"* {title}", f".include {header}", f".include {netlist}", SHUNT]


def pins(vdd, band, en=True):
    return ["vdd vdd 0 {:.4f}".format(vdd), "vss vss 0 0",
            f"vband bandsrc 0 {vdd * band:.4f}", "rband bandsrc band 50",
            f"ven ensrc 0 {vdd if en else 0:.4f}", "ren ensrc en 50",
            f"vhi hisrc 0 {vdd:.4f}", "vlo losrc 0 0"]


def bias(k, en="en"):
    return [f"iib{k} 0 ibias{k} dc 20u", f"xbias{k} vdd vss ibias{k} {en} ib_cp{k} ib_vco{k} budiv_bias"]


def held(name, level):
    """A static logic input through 50 Ohm."""
    return f"r{name} {'hisrc' if level else 'losrc'} {name} 50"


def pump_deck(header, netlist, vdd, band):
    """Up held on, dn held on, both on one swept output; and the preset with en low."""
    low, high, step = PUMP_LEVELS
    lines = head("Pump currents and preset", header, netlist) + pins(vdd, band)
    lines += bias(1) + ["XMLV1 ib_vco1 ib_vco1 vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"]
    lines += [held("u_up", 1), held("u_upb", 0), held("u_dn", 0), held("u_dnb", 1),
              "xcpu vdd vss u_up u_upb u_dn u_dnb band en ib_cp1 outu budiv_cp", "vmu sweep outu 0"]
    lines += bias(2) + ["XMLV2 ib_vco2 ib_vco2 vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"]
    lines += [held("d_up", 0), held("d_upb", 1), held("d_dn", 1), held("d_dnb", 0),
              "xcpd vdd vss d_up d_upb d_dn d_dnb band en ib_cp2 outd budiv_cp", "vmd sweep outd 0"]
    # PRESET
    lines += ["venl enlsrc 0 0", "renl enlsrc enl 50"] + bias(3, "enl")
    lines += ["XMLV3 ib_vco3 ib_vco3 vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
              held("p_up", 0), held("p_upb", 1), held("p_dn", 0), held("p_dnb", 1),
              "xcpp vdd vss p_up p_upb p_dn p_dnb band enl ib_cp3 outp budiv_cp", "cpreset outp 0 1p"]
    # DIVIDER INPUT
    # held in reset by en low
    lines += [instance(netlist, "budiv_ctrl", "xctrl", {"band": "band", **{f"ratio{i}": "losrc" for i in range(6)}}),
              DIVIDER.replace("clk_vco en", "dclk enl"), "cframe frame 0 20f",
              "vdclk dclk 0 dc 0 ac 1"]
    lines += ["vsweep sweep 0 0.5", ".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vsweep {low} {high} {step}", f"wrdata {PREFIX}pump.txt v(sweep) i(vmu) i(vmd) v(outp)",
              # the clock sits at a rail but for its edges, so the input is read at both rails
              "alter vdclk dc=0", "ac lin 3 100meg 300meg", f"wrdata {PREFIX}divider_low.txt i(vdclk)",
              f"alter vdclk dc={vdd:.4f}", "ac lin 3 100meg 300meg", f"wrdata {PREFIX}divider_high.txt i(vdclk)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def aligned_deck(header, netlist, vdd, band, vcontrol):
    """The detector and pump with ref and frame on one edge, the output held at the lock point."""
    lines = head("Aligned edges", header, netlist) + pins(vdd, band) + bias(1)
    lines += ["XMLV1 ib_vco1 ib_vco1 vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
              f"vclk clk0 0 pulse(0 {vdd:.4f} 5n 100p 100p 19.9n 40n)", "rref clk0 ref 50", "rfb clk0 fb 50",
              # the detector leaves reset after the pump has settled from its operating point
              f"vena ena0 0 pwl(0 0 270n 0 270.1n {vdd:.4f})", "rena ena0 ena 50",
              "xpfd vdd vss ref fb ena up upb dn dnb budiv_pfd",
              "xcp vdd vss up upb dn dnb band en ib_cp1 out budiv_cp",
              f"vout out 0 {vcontrol:.5f}",
              ".save v(up) v(dn) i(vout)",
              ".control", "set wr_singlescale", "set wr_vecnames", f"tran 20p {ALIGNED_STOP_NS}n 280n",
              f"wrdata {PREFIX}aligned.txt v(up) v(dn) i(vout)", ".endc", ".end", ""]
    return "\n".join(lines)


def staircase(levels, dwell_ns, settle_ns):
    """PWL source of control levels, each held for its dwell after a 1 ns ramp, and each level's measuring
    window from settle_ns after its ramp."""
    points, windows, t = [f"0 {levels[0]}"], [], 0.0
    for k, (level, dwell) in enumerate(zip(levels, dwell_ns)):
        if k:
            points.append(f"{t + 1:.4g}n {level}")
            t += 1
        windows.append(((t + settle_ns) * 1e-9, (t + dwell) * 1e-9))
        t += dwell
        points.append(f"{t:.4g}n {level}")
    return "pwl(" + " ".join(points) + ")", windows, t * 1e-9


def loop_stimulus(vdd, ratio, band):
    lines = ["vdd vdd 0 {:.4f}".format(vdd), "vss vss 0 0", "iib 0 ibias dc 20u",
             f"vband bandsrc 0 {vdd * band:.4f}", "rband bandsrc band 1k",
             f"ven ensrc 0 pwl(0 0 0.1n {vdd:.4f})", "ren ensrc en 50"]
    for i in range(6):
        lines += [f"vratio{i} ratiosrc{i} 0 {vdd * ((ratio >> i) & 1):.4f}", f"rratio{i} ratiosrc{i} ratio{i} 1k"]
    return lines


def control_logic(netlist):
    return instance(netlist, "budiv_ctrl", "xctrl", {"band": "band"})


DIVIDER = ("xdiv vdd vss clk_vco en match_hi0 match_hi1 match_hi2 match_hi3 match_hi4 match_hi5 match_hi6 match_hi7"
           " match_lo0 match_lo1 match_lo2 match_lo3 match_lo4 match_lo5 match_lo6 match_lo7 frame budiv_div")


def start_deck(header, netlist, vdd, ratio, band, preset, stop):
    """The VCO, divider and detector started by en with the control at its preset and ref held low, as the
    loop starts from enable until the first reference edge."""
    lines = head("VCO start", header, netlist) + loop_stimulus(vdd, ratio, band)
    lines += ["vreflow ref 0 0", f"vcontrol vctrl 0 {preset:.5f}",
              "xbias vdd vss ibias en ib_cp ib_vco budiv_bias", control_logic(netlist),
              "xvco vdd vss vctrl band en ib_vco clk_vco budiv_vco", DIVIDER,
              "xpfd vdd vss ref frame en up upb dn dnb budiv_pfd",
              "xclkbuf vdd vss clk_vco en clk budiv_clkbuf", "cclk clk 0 50f",
              "xcp vdd vss up upb dn dnb band en ib_cp vcp budiv_cp", "vcp vcp 0 0.5",
              ".option reltol=1e-3 klu", ".save v(clk_vco) v(frame)",
              ".control", "set wr_singlescale", "set wr_vecnames", f"tran 40p {stop:.6g}",
              f"wrdata {PREFIX}start.txt v(clk_vco) v(frame)", ".endc", ".end", ""]
    return "\n".join(lines)


def curve_deck(header, netlist, vdd, band, control, stop, divider_input):
    """The VCO with the clk pin buffer and the divider's clock input as loads, control driven by a staircase.
    The divider itself is a capacitor, its input capacitance from the pump run, since running it made this
    the longest run by far."""
    lines = head("VCO curve", header, netlist) + loop_stimulus(vdd, 0, band)
    lines += [f"vcontrol vctrl 0 {control}",
              "xbias vdd vss ibias en ib_cp ib_vco budiv_bias",
              "XMNCP ib_cp ib_cp vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u",
              "xvco vdd vss vctrl band en ib_vco clk_vco budiv_vco",
              f"cdiv clk_vco 0 {divider_input:.4g}",
              "xclkbuf vdd vss clk_vco en clk budiv_clkbuf", "cclk clk 0 50f",
              ".option reltol=1e-3 klu", ".save v(clk_vco)",
              ".control", "set wr_singlescale", "set wr_vecnames", f"tran 40p {stop:.6g}",
              f"wrdata {PREFIX}curve.txt v(clk_vco)", ".endc", ".end", ""]
    return "\n".join(lines)


def filter_deck(header, netlist, vdd, band, vcontrol):
    """Admittance of one fixed unit, one switched unit on and off, the whole filter with two units in use,
    and the pump and VCO at vctrl, each from its own AC source at the lock point."""
    lines = head("Filter units", header, netlist) + pins(vdd, band)
    lines += [f"vbias vb 0 {vcontrol:.5f}"]
    # each unit is held at the lock point through 1 GOhm, which the fit takes back out
    lines += [held("on_n", 1), held("on_o", 0), held("u2", 0), held("u3", 0), held("u4", 0), held("u5", 0)]
    for name, cell in (("f", "xf af vss budiv_lf_fixed"), ("n", "xn an vss on_n budiv_lf_unit"),
                       ("o", "xo ao vss on_o budiv_lf_unit"), ("w", "xw aw vss u2 u3 u4 u5 budiv_lf")):
        lines += [f"rb{name} vb a{name} 1g", f"ia{name} 0 a{name} dc 0 ac 1", cell]
    lines += bias(1) + [held("l_up", 0), held("l_upb", 1), held("l_dn", 0), held("l_dnb", 1),
                        "xcpl vdd vss l_up l_upb l_dn l_dnb band en ib_cp1 al budiv_cp",
                        "xvcol vdd vss al band en ib_vco1 clk_vcol budiv_vco", "cclkl clk_vcol 0 15f",
                        f"vl al 0 dc {vcontrol:.5f} ac 1",
                        ".control", "set wr_singlescale", "set wr_vecnames", f"ac {FILTER_SWEEP}",
                        f"wrdata {PREFIX}filter.txt v(af) v(an) v(ao) v(aw) i(vl)", ".endc", ".end", ""]
    return "\n".join(lines)


def noise_deck(header, netlist, vdd, band, vcontrol):
    """Input-referred noise of the VCO's converter at vctrl, read at its starving bias, and the output noise
    current of the pump with both switches on, read through a 1 Ohm transresistance. Sparse, never KLU,
    which breaks .noise."""
    lines = head("Noise", header, netlist) + pins(vdd, band) + bias(1) + bias(2)
    lines += ["XMLV2 ib_vco2 ib_vco2 vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
              "XMNC1 ib_cp1 ib_cp1 vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u",
              f"vin vin 0 dc {vcontrol:.5f} ac 1",
              "xvco vdd vss vin band en ib_vco1 clk_vco budiv_vco", "cclk clk_vco 0 15f",
              held("n_up", 1), held("n_upb", 0), held("n_dn", 1), held("n_dnb", 0),
              "xcp vdd vss n_up n_upb n_dn n_dnb band en ib_cp2 pout budiv_cp",
              f"vp pout 0 dc {vcontrol:.5f} ac 0",
              # the pump's output current as a voltage, 1 V per A
              "hsense ip 0 vp 1",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"noise v(xvco.vbn) vin {NOISE_SWEEP} 1",
              "setplot noise1", f"wrdata {PREFIX}vco_noise.txt inoise_spectrum onoise_spectrum",
              "setplot noise2", 'echo "SUMMARY VCO"', "print all",
              f"noise v(ip) vp {NOISE_SWEEP} 1",
              "setplot noise3", f"wrdata {PREFIX}pump_noise.txt onoise_spectrum",
              "setplot noise4", 'echo "SUMMARY PUMP"', "print all", 'echo "SUMMARY END"', ".endc", ".end", ""]
    return "\n".join(lines)


# BLOCK RUNS

class Runs:
    """Block runs at the corner of the environment, each timed."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder, self.header, self.netlist, self.vdd = Path(folder), header, netlist, vdd
        self.seconds = {}

    def run(self, name, text):
        start = time.monotonic()
        ngspice(self.folder, PREFIX + name, text)
        self.seconds[name] = time.monotonic() - start

    def pump(self, band):
        self.run("pump", pump_deck(self.header, self.netlist, self.vdd, band))
        sweep, (level, up, down, preset) = read_wrdata(self.folder / f"{PREFIX}pump.txt", ["v(sweep)", "i(vmu)", "i(vmd)", "v(outp)"])
        up = -up
        if np.any(up <= 0) or np.any(down <= 0):
            raise BlockError("a pump current is not positive over the sweep")
        inputs = []
        for rail in ("low", "high"):
            frequency, (current,) = read_complex(self.folder / f"{PREFIX}divider_{rail}.txt", ["i(vdclk)"])
            inputs.append(np.median(-current.imag / (2 * np.pi * frequency)))
        divider_input = float(np.mean(inputs))
        if not 1e-15 < divider_input < 200e-15:
            raise BlockError(f"divider input of {divider_input * 1e15:.1f} fF")
        return level, up, down, float(np.median(preset)), divider_input

    def aligned(self, band, vcontrol):
        self.run("aligned", aligned_deck(self.header, self.netlist, self.vdd, band, vcontrol))
        time_s, (up, down, current) = read_wrdata(self.folder / f"{PREFIX}aligned.txt", ["v(up)", "v(dn)", "i(vout)"])
        return aligned_figures(time_s, up, down, current, self.vdd)

    def vco(self, ratio, band, preset, divider_input):
        """The VCO's curve over the staircase, and from enable its first edge and its phase at the first frame edge."""
        stop = (START_NS + SETTLE_NS) * 1e-9 + (ratio / 2 + 4) / BAND_HZ[band][0]
        self.run("start", start_deck(self.header, self.netlist, self.vdd, ratio, band, preset, stop))
        time_s, (clock, frame) = read_wrdata(self.folder / f"{PREFIX}start.txt", ["v(clk_vco)", "v(frame)"])
        start, frame_phase = start_figures(crossings(time_s, clock, self.vdd / 2, "rise"),
                                           crossings(time_s, clock, self.vdd / 2, "fall"),
                                           crossings(time_s, frame, self.vdd / 2, "rise"))

        levels = list(VCO_LEVELS)
        dwell = [CURVE_SETTLE_NS + VCO_PERIODS / BAND_HZ[band][0] * 1e9 for _ in levels]
        dwell[0] += START_NS
        control, windows, stop = staircase(levels, dwell, CURVE_SETTLE_NS)
        self.run("curve", curve_deck(self.header, self.netlist, self.vdd, band, control, stop, divider_input))
        time_s, (clock,) = read_wrdata(self.folder / f"{PREFIX}curve.txt", ["v(clk_vco)"])
        frequencies = step_frequencies(crossings(time_s, clock, self.vdd / 2, "rise"), windows)
        return np.array(levels), frequencies, start, frame_phase

    def filter(self, band, vcontrol):
        self.run("filter", filter_deck(self.header, self.netlist, self.vdd, band, vcontrol))
        frequency, (fixed, on, off, whole, load) = read_complex(
            self.folder / f"{PREFIX}filter.txt", ["v(af)", "v(an)", "v(ao)", "v(aw)", "i(vl)"])
        return fit_filter(frequency, fixed, on, off, whole, load)

    def noise(self, band, vcontrol):
        self.run("noise", noise_deck(self.header, self.netlist, self.vdd, band, vcontrol))
        frequency, (vco_input, vco_output) = read_wrdata(self.folder / f"{PREFIX}vco_noise.txt",
                                                         ["inoise_spectrum", "onoise_spectrum"])
        pump_frequency, (pump_output,) = read_wrdata(self.folder / f"{PREFIX}pump_noise.txt", ["onoise_spectrum"])
        if pump_frequency.shape != frequency.shape or np.any(vco_input <= 0) or np.any(vco_output <= 0) \
                or np.any(pump_output <= 0):
            raise BlockError("noise spectra missing or not positive")
        # The converter's noise reaches the ring through its own bandwidth, so it is read at the starving bias
        # and referred to vctrl by the low-frequency gain. Its input-referred noise keeps rising above that
        # bandwidth, where none of it reaches the ring.
        gain = vco_output[0] / vco_input[0]
        log = (self.folder / f"{PREFIX}noise.log").read_text()
        rppd_noise(read_totals(log, "SUMMARY VCO"), ["xvco.xrl0", "xvco.xrl11"])
        rppd_noise(read_totals(log, "SUMMARY PUMP"), ["xcp.xcore.xrz"])
        return frequency, (vco_output / gain) ** 2, pump_output ** 2


def aligned_figures(time_s, up, down, current, vdd, period=1 / REFERENCE_HZ):
    """Reset overlap, net charge and idle current of the last whole reference cycle of the aligned run. The
    cycle starts 2 ns before its pulse."""
    up_rise, up_fall = crossings(time_s, up, vdd / 2, "rise"), crossings(time_s, up, vdd / 2, "fall")
    down_rise, down_fall = crossings(time_s, down, vdd / 2, "rise"), crossings(time_s, down, vdd / 2, "fall")
    whole = up_rise[up_rise - 2e-9 + period <= time_s[-1]]
    if whole.size < 1 or down_rise.size < 1:
        raise BlockError("no whole detector cycle in the aligned run")
    start_up = whole[-1]
    start_down = down_rise[np.argmin(np.abs(down_rise - start_up))]
    if abs(start_down - start_up) > 2e-9:
        raise BlockError("up and dn pulses are not aligned")
    start = max(start_up, start_down)
    ends_up, ends_down = up_fall[up_fall > start_up], down_fall[down_fall > start_down]
    if ends_up.size < 1 or ends_down.size < 1:
        raise BlockError("the detector pulse does not end")
    reset = min(ends_up[0], ends_down[0]) - start
    if not 0 < reset < 5e-9:
        raise BlockError(f"reset overlap of {reset * 1e12:.0f} ps")
    cycle_start = min(start_up, start_down) - 2e-9
    cycle = (time_s >= cycle_start) & (time_s <= cycle_start + period)
    quiet = (time_s >= start + 10e-9) & (time_s <= cycle_start + period)
    if np.count_nonzero(cycle) < 10 or np.count_nonzero(quiet) < 2:
        raise BlockError("too few samples in the aligned cycle")
    charge = float(np.trapezoid(current[cycle], time_s[cycle]))
    idle = float(np.trapezoid(current[quiet], time_s[quiet]) / (time_s[quiet][-1] - time_s[quiet][0]))
    return charge, reset, idle


def start_figures(rises, falls, frame_edges):
    """First VCO rising edge after enable, and the VCO's phase in periods at the first frame edge. The clock
    leaves its held level with a rise at enable itself, so the ring's edges count from its first fall."""
    if falls.size < 1 or frame_edges.size < 1:
        raise BlockError("the VCO or the divider did not start")
    rises = rises[rises > falls[0]]
    if rises.size < 4 or not rises[0] < frame_edges[0] < rises[-1]:
        raise BlockError("the first frame edge lies outside the VCO's edges")
    return float(rises[0]), float(np.interp(frame_edges[0], rises, np.arange(rises.size)))


# FILTER FIT

def unit_admittance(s, r, c1, c2, r_switch1=0.0, r_switch2=0.0, c_bottom1=None, c_bottom2=None, r_off1=np.inf,
                    r_off2=np.inf, on=True):
    """Admittance of one unit at vctrl: C2 beside R and C1 in series, each capacitor over its bottom plate."""
    def plate(r_plate, c_bottom):
        if c_bottom is None:
            return 0.0
        return 1 / (1 / r_plate + s * c_bottom)
    first, second = (r_switch1, r_switch2) if on else (r_off1, r_off2)
    return 1 / (1 / (s * c2) + plate(second, c_bottom2)) + 1 / (r + 1 / (s * c1) + plate(first, c_bottom1))


def _fit(model, start, measured, lower, upper):
    """Least squares in log parameters on the relative complex error, and the largest error left."""
    def residual(x):
        error = (model(*np.exp(x)) - measured) / np.abs(measured)
        return np.concatenate([error.real, error.imag])
    found = least_squares(residual, np.log(start), bounds=(np.log(lower), np.log(upper)))
    return np.exp(found.x), float(np.max(np.abs(residual(found.x))))


def fit_filter(frequency, fixed, on, off, whole, load, bias_ohm=1e9):
    """Unit values at the corner from the .ac run. Each impedance was read with the unit held through
    bias_ohm, which is taken back out."""
    s = 2j * np.pi * frequency
    y_fixed, y_on, y_off, y_whole = (1 / z - 1 / bias_ohm for z in (fixed, on, off, whole))
    (r, c1, c2), error = _fit(lambda r, c1, c2: unit_admittance(s, r, c1, c2), [40e3, 9e-12, 0.08e-12], y_fixed,
                              [1e3, 1e-13, 1e-15], [1e6, 1e-10, 1e-11])
    if error > FIT_TOLERANCE:
        raise BlockError(f"fixed unit fits within {error * 100:.1f}% only")

    # on and off together, from the fixed unit's values and the plan's switches
    def both(*values):
        return np.concatenate([unit_admittance(s, *values, on=True), unit_admittance(s, *values, on=False)])
    start = [r, c1, c2, 300.0, 1e3, 50e-15, 3e-15, 1e9, 1e10]
    lower = [1e3, 1e-13, 1e-15, 1.0, 1.0, 1e-16, 1e-17, 1e6, 1e6]
    upper = [1e6, 1e-10, 1e-11, 1e5, 1e6, 1e-11, 1e-12, 1e14, 1e15]
    values, error = _fit(both, start, np.concatenate([y_on, y_off]), lower, upper)
    if error > FIT_TOLERANCE:
        raise BlockError(f"switched unit fits within {error * 100:.1f}% only")
    switched = Unit(*values)

    # vctrl's own capacitance: the whole filter's trunk beyond its units, and the pump's and VCO's inputs
    units = 2 * unit_admittance(s, r, c1, c2) + 4 * unit_admittance(s, *values, on=False)
    band = (frequency >= 1e6) & (frequency <= 100e6)
    if np.count_nonzero(band) < 3:
        raise BlockError("too few points from 1 to 100 MHz")
    trunk = float(np.median(((y_whole - units) / s).real[band]))
    inputs = float(np.median((-load / s).real[band]))
    if not (0 <= trunk < 1e-12 and 0 < inputs < 1e-12):
        raise BlockError(f"capacitance on vctrl of {trunk * 1e15:.1f} fF in the filter and {inputs * 1e15:.1f} fF "
                         "at the pump and VCO")
    return Filter(Unit(r, c1, c2), switched, trunk + inputs), trunk, inputs


# PARAMETERS

def measure(folder, header, netlist, vdd, ratio, band, noise=True):
    """Every block run at this corner, and the parameter set they give."""
    runs = Runs(folder, header, netlist, vdd)
    control, up, down, preset, divider_input = runs.pump(band)
    levels, frequencies, start, frame_phase = runs.vco(ratio, band, preset, divider_input)
    vco = Vco(levels, frequencies, start=start, frame_phase=frame_phase)
    vlock, _ = vco.lock_point(ratio * REFERENCE_HZ)
    charge, reset, idle = runs.aligned(band, vlock)
    pump = Pump(control, up, down, idle, charge, reset)
    filter, trunk, inputs = runs.filter(band, vlock)
    spectra = None
    if noise:
        frequency, vco_input, pump_output = runs.noise(band, vlock)
        spectra = Noise(frequency, vco_input, pump_output, reset * REFERENCE_HZ)
    parameters = Parameters(pump, vco, filter, preset, spectra)
    return parameters, runs, {"trunk": trunk, "inputs": inputs, "vlock": vlock, "divider_input": divider_input}


def model_settle_cycles(parameters, ratio, band, first_reference, first_frame, start_voltage, stop):
    """The model's settle_cycles from the lock run's own start, judged as the lock bench judges the transistors."""
    loop = EventLoop(parameters, ratio, unit_count(ratio, band))
    references, vco_edges = loop.run(Start(first_reference, first_frame, start_voltage), stop)
    return settle_cycles(references, vco_edges, ratio)


def model_settle(folder, header, netlist, vdd, ratio, band, first_reference, first_frame, start_voltage, stop):
    """Block runs at the lock bench's corner, then the model from the lock run's start: its first reference and
    frame rising edges (s), the start voltage on vctrl and every capacitor's top plate, and its last time (s).
    Returns the model's settle_cycles, None when it does not settle. A failed block run raises SystemExit."""
    try:
        parameters, _, _ = measure(folder, header, netlist, vdd, ratio, band, noise=False)
        return model_settle_cycles(parameters, ratio, band, first_reference, first_frame, start_voltage, stop)
    except (ModelError, WaveformError) as error:
        raise SystemExit(f"loop model: {error}")


# BENCH

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    ratio, band = int(float(os.environ["SIGNOFF_RATIO"])), int(float(os.environ["SIGNOFF_BAND"]))
    try:
        parameters, runs, extra = measure(folder, header, netlist, vdd, ratio, band)
    except (ModelError, WaveformError) as error:
        raise SystemExit(f"block run: {error}")
    for name, seconds in runs.seconds.items():
        print(f"run_{name}_s = {seconds:.1f}")
    try:
        report(parameters, extra, ratio, band)
    except (ModelError, WaveformError) as error:
        raise SystemExit(f"loop model: {error}")
    return 0


def report(p, extra, ratio, band):
    """Every figure of the model bench."""
    # PARAMETERS
    vlock = extra["vlock"]
    up, down = p.pump.currents(vlock)
    fixed, switched = p.filter.fixed, p.filter.switched
    print(f"icp_up_ua = {up * 1e6:.3f}")
    print(f"icp_dn_ua = {down * 1e6:.3f}")
    print(f"idle_na = {p.pump.idle * 1e9:.3f}")
    print(f"qnet_fc = {p.pump.net_charge * 1e15:.3f}")
    print(f"reset_ps = {p.pump.reset * 1e12:.1f}")
    print(f"preset_v = {p.preset:.4f}")
    print(f"vco_start_ns = {p.vco.start * 1e9:.2f}")
    print(f"frame_phase_periods = {p.vco.frame_phase:.3f}")
    print("VCO curve, V and MHz: " + ", ".join(f"{v:.3f} {f / 1e6:.1f}" for v, f in zip(p.vco.control, p.vco.frequency)))
    print(f"r_unit_kohm = {fixed.r / 1e3:.3f}")
    print(f"c1_unit_pf = {fixed.c1 * 1e12:.4f}")
    print(f"c2_unit_ff = {fixed.c2 * 1e15:.2f}")
    print(f"r_switched_unit_kohm = {switched.r / 1e3:.3f}")
    print(f"c1_switched_unit_pf = {switched.c1 * 1e12:.4f}")
    print(f"c2_switched_unit_ff = {switched.c2 * 1e15:.2f}")
    print(f"r_switch1_ohm = {switched.r_switch1:.1f}")
    print(f"r_switch2_ohm = {switched.r_switch2:.1f}")
    print(f"c_bottom1_ff = {switched.c_bottom1 * 1e15:.2f}")
    print(f"c_bottom2_ff = {switched.c_bottom2 * 1e15:.3f}")
    print(f"c_vctrl_ff = {p.filter.c_vctrl * 1e15:.2f}")
    print(f"c_vctrl_inputs_ff = {extra['inputs'] * 1e15:.2f}")
    print(f"divider_input_ff = {extra['divider_input'] * 1e15:.2f}")

    # LOOP AT THIS RATIO
    loop, _ = loop_at(p, ratio, band)
    pm, crossover = loop.margin()
    print(f"units = {unit_count(ratio, band)}")
    print(f"vlock_v = {vlock:.4f}")
    print(f"icp_ua = {loop.icp * 1e6:.3f}")
    print(f"kvco_ghz_v = {loop.kvco / 1e9:.4f}")
    print(f"pm_deg = {pm:.2f}")
    print(f"crossover_mhz = {crossover / 1e6:.4f}")
    print(f"l_half_ref = {loop.half_rate_gain():.4f}")
    try:
        pm_continuous, _ = continuous_margin(loop.net, loop.icp, loop.kvco, ratio)
        print(f"pm_continuous_delay_deg = {pm_continuous:.2f}")
    except ModelError as error:
        print(f"continuous loop: {error}")

    # EVERY RATIO OF THE BAND
    rows = band_rows(p, band)
    for n, margin, gain in rows:
        print(f"ratio {n}: {unit_count(n, band)} units, phase margin {margin:.2f} deg, |L(-1)| {gain:.4f}")
    worst_pm, worst_pm_ratio, worst_gain, worst_gain_ratio = worst(rows)
    print(f"worst_pm_deg = {worst_pm:.2f}")
    print(f"worst_pm_ratio = {worst_pm_ratio}")
    print(f"worst_l_half_ref = {worst_gain:.4f}")
    print(f"worst_l_half_ref_ratio = {worst_gain_ratio}")

    # LOCK FROM ENABLE
    lock, _, _ = lock_from_enable(p, ratio, band, FIRST_REFERENCE_S, settle_cycles)
    print(f"lock_us = {lock * 1e6 if lock is not None else float('nan'):.3f}")

    # JITTER ESTIMATE
    frequency_hz = ratio * REFERENCE_HZ
    random = random_period_jitter(p.noise, loop.net, loop.icp, loop.kvco, ratio, frequency_hz)
    deterministic, ripple = locked_figures(p, ratio, band)
    print(f"ripple_mv = {ripple * 1e3:.2f}")
    print(f"jitter_random_ps = {random * 1e12:.4f}")
    print(f"jitter_deterministic_ps = {deterministic * 1e12:.4f}")
    print(f"jitter_ps = {np.hypot(random, deterministic) * 1e12:.4f}")
    print(f"jitter at {frequency_hz / 1e6:.0f} MHz is an estimate: rms period jitter, random part from .noise of the "
          "VCO's converter and the pump, deterministic part from the event-timed loop at lock, summed in quadrature")


if __name__ == "__main__":
    sys.exit(main())
