import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "plot_loop.py"
spec = importlib.util.spec_from_file_location("plot_loop", SCRIPT)
plot_loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_loop)

LOG = """pm_deg = 61.15
ratio 16: 6 units, phase margin 54.62 deg, |L(-1)| 0.5009
ratio 22: 4 units, phase margin 49.33 deg, |L(-1)| 0.5909
VCO curve, V and MHz: 0.200 202.8, 0.250 216.9, 0.300 263.4
"""


def run_folder(tmp_path, name, text):
    folder = tmp_path / "spec" / "model" / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    return tmp_path


def test_reads_ratios_and_curve(tmp_path):
    runs = plot_loop.read_runs(run_folder(tmp_path, "ss_cold_band_1.0_ratio_32.0", LOG))
    ratios, curve = runs[("ss_cold", 1)]
    assert ratios == [(16, 6, 54.62, 0.5009), (22, 4, 49.33, 0.5909)]
    assert curve[0] == (0.2, 202.8) and curve[-1] == (0.3, 263.4)


def test_garbled_curve_fails(tmp_path):
    text = LOG.replace("0.250 216.9", "0.250")
    with pytest.raises(ValueError):
        plot_loop.read_runs(run_folder(tmp_path, "tt_band_0.0_ratio_12.0", text))


def test_missing_figures_fail(tmp_path):
    with pytest.raises(ValueError):
        plot_loop.read_runs(run_folder(tmp_path, "tt_band_0.0_ratio_12.0", "pm_deg = 61.15\n"))
    with pytest.raises(ValueError):
        plot_loop.read_runs(tmp_path / "nothing")


def test_unknown_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        plot_loop.read_runs(run_folder(tmp_path, "tt_ratio_12", LOG))
