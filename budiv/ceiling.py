import os
import re
import sys
from pathlib import Path

import numpy as np

from budiv.lock import SETTLE_NS, START_NS, ngspice, search_deck, step_frequencies
from budiv.waveform import WaveformError, crossings, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
DIVIDER_DECK = ROOT / "benches" / "divider.sp"
MARGIN = 1.05
RATIOS = (2, 3, 13)
HIGH_BAND = 1
# at least 24 periods of an 800 MHz clock
WINDOW_NS = 30.0


# MEASUREMENT

def printed_figure(text, name):
    """The number that an ngspice print gave for name."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise WaveformError(f"{len(found)} lines print {name}")
    try:
        value = float(found[0])
    except ValueError:
        raise WaveformError(f"{name} = {found[0]} is no number") from None
    if not np.isfinite(value):
        raise WaveformError(f"{name} = {found[0]} is not finite")
    return value


def farthest_from_zero(values):
    """The signed value of largest magnitude, the first of equals."""
    values = list(values)
    if not values:
        raise WaveformError("no values")
    return max(values, key=abs)


# DECKS

def divider_deck(header, netlist, ratio, frequency):
    """The divider bench with its own input frequency and ratio, given after the deck's defaults."""
    lines = DIVIDER_DECK.read_text().replace("$ROOT", str(ROOT)).splitlines()[1:]
    while lines and lines[-1].strip().lower() in ("", ".end"):
        lines.pop()
    return "\n".join(["* Divider at the ceiling", f".include {header}", f".include {netlist}", *lines,
                      f".param ratio={ratio}", f".param fin={frequency:.6g}", ".end", ""])


# RUNS

def ceiling_frequency(folder, header, netlist, vdd):
    """VCO frequency in the high band with vctrl at vdd, with its real loads."""
    start = (START_NS + SETTLE_NS) * 1e-9
    stop = start + WINDOW_NS * 1e-9
    ngspice(folder, "vco", search_deck(header, netlist, vdd, RATIOS[-1], HIGH_BAND, f"{vdd}", stop, "vco.txt"))
    time, (clock,) = read_wrdata(folder / "vco.txt", ["v(clk_vco)"])
    (frequency,) = step_frequencies(crossings(time, clock, vdd / 2, "rise"), [(start, stop)])
    return float(frequency)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # CEILING
    ceiling = ceiling_frequency(folder, header, netlist, vdd)
    test = MARGIN * ceiling
    print(f"vco_ceiling_mhz = {ceiling / 1e6:.1f}")
    print(f"ceiling_test_mhz = {test / 1e6:.1f}")

    # DIVIDER ABOVE IT
    errors = []
    for ratio in RATIOS:
        name = f"divider_{ratio}"
        ngspice(folder, name, divider_deck(header, netlist, ratio, test))
        error = printed_figure((folder / f"{name}.log").read_text(), "ratio_error")
        print(f"ratio {ratio}: ratio_error {error:.3g} at {test / 1e6:.1f} MHz")
        errors.append(error)
    print(f"ceiling_error = {farthest_from_zero(errors):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
