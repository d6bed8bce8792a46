import os
import sys
from pathlib import Path

import numpy as np

from budiv.lock import REFERENCE_HZ, lock_deck, ngspice, settle_cycles
from budiv.waveform import crossings, read_wrdata

# acquisition from the preset takes about 2 us, and the criterion needs 8 more cycles to be seen
RUN_CYCLES = 90
FIRST_EDGE_NS = 20.0


def peak_frequency(vco_edges, count=8):
    """Highest mean frequency over any run of `count` VCO periods."""
    vco_edges = np.asarray(vco_edges, float)
    if vco_edges.size <= count:
        raise ValueError(f"{vco_edges.size} VCO edges, too few for a run of {count} periods")
    spans = vco_edges[count:] - vco_edges[:-count]
    return float(count / spans.min())


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    ratio, band = int(float(os.environ["SIGNOFF_RATIO"])), int(float(os.environ["SIGNOFF_BAND"]))
    pll = Path(__file__).resolve().parent.parent / "spice" / "budiv_pll.spice"

    # FROM ENABLE
    first_edge = FIRST_EDGE_NS * 1e-9
    stop = first_edge + RUN_CYCLES / REFERENCE_HZ
    ngspice(folder, "enable", lock_deck(header, netlist, pll, vdd, ratio, band, None, first_edge, f"{stop:.6g}",
                                        "enable.txt"))
    time, (reference, clock, control) = read_wrdata(folder / "enable.txt", ["v(ref)", "v(xdut.clk_vco)", "v(xdut.vctrl)"])
    reference_edges = crossings(time, reference, vdd / 2, "rise")
    vco_edges = crossings(time, clock, vdd / 2, "rise")
    settled = settle_cycles(reference_edges, vco_edges, ratio)
    lock_us = settled / REFERENCE_HZ * 1e6 + reference_edges[0] * 1e6 if settled is not None else float("nan")
    print(f"preset_v = {control[0]:.4f}")
    print(f"peak_mhz = {peak_frequency(vco_edges) / 1e6:.1f}")
    print(f"lock_from_enable_us = {lock_us:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
