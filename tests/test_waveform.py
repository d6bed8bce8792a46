import numpy as np
import pytest

from budiv.waveform import WaveformError, crossings, read_wrdata


def square(period, duty, cycles, rise=1e-11, points=200):
    time = np.linspace(0, period * cycles, points * cycles + 1)
    phase = np.mod(time, period)
    high = duty * period
    value = np.clip(np.minimum(phase / rise, (high - phase) / rise + 1), 0, 1)
    return time, value


def test_rising_edges_of_known_square():
    time, value = square(1e-9, 0.3, 5)
    edges = crossings(time, value, 0.5, "rise")
    assert np.allclose(np.diff(edges), 1e-9, rtol=1e-3)
    falls = crossings(time, value, 0.5, "fall")
    assert np.allclose(falls[: len(edges)] - edges[: len(falls)], 0.3e-9, rtol=2e-2)


def test_edges_not_swapped():
    time, value = square(1e-9, 0.3, 3)
    rise, fall = crossings(time, value, 0.5, "rise"), crossings(time, value, 0.5, "fall")
    assert rise[0] < fall[0] < rise[1]


def test_interpolates_between_points():
    assert crossings([0, 1], [0, 1], 0.25, "rise") == pytest.approx([0.25])
    assert crossings([0, 2], [1, 0], 0.25, "fall") == pytest.approx([1.5])


def test_bad_edge_and_shapes_fail():
    with pytest.raises(WaveformError):
        crossings([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(WaveformError):
        crossings([0, 1, 2], [0, 1], 0.5, "rise")


def test_reads_named_columns(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(a) v(b)\n0 0 1\n1e-9 1 0\n")
    time, (b, a) = read_wrdata(path, ["v(b)", "v(a)"])
    assert list(a) == [0, 1] and list(b) == [1, 0] and time[1] == 1e-9


@pytest.mark.parametrize("text", ["", "time v(a)\n", "time v(a)\n0 1\n1e-9 x\n", "time v(a)\n0 1 2\n", "time v(a)\n1 0\n0 1\n"])
def test_garbled_files_fail(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(WaveformError):
        read_wrdata(path, ["v(a)"])


def test_missing_file_and_column_fail(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "none.txt", ["v(a)"])
    path = tmp_path / "w.txt"
    path.write_text("time v(a)\n0 1\n1 0\n")
    with pytest.raises(WaveformError):
        read_wrdata(path, ["v(b)"])
