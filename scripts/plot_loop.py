# Generated pictures: writes doc/budiv_phase_margin.png and doc/budiv_vco_curves.png from a run of the model bench
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

RATIO_LINE = re.compile(r"ratio (\d+): (\d+) units, phase margin ([-\d.]+) deg, \|L\(-1\)\| ([\d.]+)$")
CURVE_LINE = re.compile(r"VCO curve, V and MHz: (.+)$")
FOLDER_NAME = re.compile(r"(\w+?)_band_([01])(?:\.0)?_ratio_(\d+)(?:\.0)?$")


# READING

def read_run(log):
    """Per-ratio phase margin and |L(-1)|, and the VCO curve, from one model bench log."""
    ratios, curve = [], None
    for line in log.read_text().splitlines():
        match = RATIO_LINE.match(line.strip())
        if match:
            ratios.append((int(match[1]), int(match[2]), float(match[3]), float(match[4])))
            continue
        match = CURVE_LINE.match(line.strip())
        if match:
            pairs = [item.split() for item in match[1].split(",")]
            if any(len(pair) != 2 for pair in pairs):
                raise ValueError(f"{log}: unreadable VCO curve")
            curve = [(float(v), float(f)) for v, f in pairs]
    if not ratios or curve is None:
        raise ValueError(f"{log}: no per-ratio phase margin or no VCO curve")
    return ratios, curve


def read_runs(folder):
    """Every model bench run under a signoff output folder, keyed by corner and band."""
    runs = {}
    for log in sorted(Path(folder).glob("spec/model/*/command.log")):
        match = FOLDER_NAME.match(log.parent.name)
        if not match:
            raise ValueError(f"{log.parent}: not a model run folder")
        runs[(match[1], int(match[2]))] = read_run(log)
    if not runs:
        raise ValueError(f"{folder}: no model bench runs")
    return runs


# PLOTS

def plot_margin(runs, path):
    figure, (margin, gain) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for (corner, band), (ratios, _) in sorted(runs.items()):
        n = [r[0] for r in ratios]
        style = "-o" if band == 0 else "-s"
        margin.plot(n, [r[2] for r in ratios], style, markersize=3, label=f"{corner}, band {band}")
        gain.plot(n, [r[3] for r in ratios], style, markersize=3, label=f"{corner}, band {band}")
    margin.axhline(55, color="k", linewidth=0.8, linestyle="--")
    gain.axhline(0.5, color="k", linewidth=0.8, linestyle="--")
    margin.set(xlabel="N", ylabel="phase margin (deg)", title="Phase margin, model")
    gain.set(xlabel="N", ylabel="|L(-1)|", title="Gain at half the reference, model")
    margin.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path)


def plot_curves(runs, path):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100, sharey=False)
    for (corner, band), (_, curve) in sorted(runs.items()):
        axes[band].plot([v for v, _ in curve], [f for _, f in curve], "-o", markersize=2, label=corner)
    for band, (low, high) in enumerate(((250, 400), (400, 800))):
        axes[band].axhspan(low, high, color="0.9")
        axes[band].axvspan(0.3, 0.75, color="0.95")
        axes[band].set(xlabel="vctrl (V)", ylabel="MHz", title=f"VCO, band {band}, schematic")
        if axes[band].get_legend_handles_labels()[0]:
            axes[band].legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path)


def main(argv):
    if len(argv) != 3:
        print("usage: plot_loop.py RUN_FOLDER DOC_FOLDER", file=sys.stderr)
        return 2
    try:
        runs = read_runs(argv[1])
    except (OSError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1
    plot_margin(runs, Path(argv[2]) / "budiv_phase_margin.png")
    plot_curves(runs, Path(argv[2]) / "budiv_vco_curves.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
