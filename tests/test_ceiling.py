import pytest

from budiv.ceiling import divider_deck, farthest_from_zero, printed_figure
from budiv.waveform import WaveformError


def test_printed_figure():
    text = "ratio_error = -4.5e-06\nratio_mean_error = 2e-06\n"
    assert printed_figure(text, "ratio_error") == pytest.approx(-4.5e-06)
    assert printed_figure(text, "ratio_mean_error") == pytest.approx(2e-06)


@pytest.mark.parametrize("text", ["", "duty_pct = 50.1\n", "ratio_error = abc\n", "ratio_error = nan\n",
                                  "ratio_error = 1\nratio_error = 2\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(WaveformError):
        printed_figure(text, "ratio_error")


@pytest.mark.parametrize("values, worst", [([0.001, -0.5], -0.5), ([-0.5, 0.001], -0.5),
                                           ([0.3, -0.2], 0.3), ([-0.2, 0.3], 0.3), ([64, 0.0, -1], 64)])
def test_farthest_from_zero(values, worst):
    assert farthest_from_zero(values) == worst


def test_no_values_fail():
    with pytest.raises(WaveformError):
        farthest_from_zero([])


def test_divider_deck_sets_its_frequency_last():
    text = divider_deck("header.spice", "cells.spice", 13, 1.4e9)
    lines = text.splitlines()
    assert lines[1] == ".include header.spice"
    assert lines.index(".param fin=1.4e+09") > lines.index(".param fin=850e6")
    assert lines.index(".param ratio=13") > lines.index(".param ratio=9")
    assert lines[-1] == ".end" and lines.count(".end") == 1
    assert "$ROOT" not in text
