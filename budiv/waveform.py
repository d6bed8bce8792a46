import numpy as np


class WaveformError(ValueError):
    pass


# READING

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"{path}: {error}") from None
    if not header or rows.size == 0:
        raise WaveformError(f"{path}: no data")
    if rows.shape[1] != len(header):
        raise WaveformError(f"{path}: {rows.shape[1]} columns under {len(header)} names")
    columns = {name.lower(): rows[:, i] for i, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)}")
    time = rows[:, 0]
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(rows)):
        raise WaveformError(f"{path}: time runs backwards or a value is not finite")
    return time, [columns[name.lower()] for name in names]


# EDGES

def crossings(time, value, level, edge):
    """Times at which value passes level, by linear interpolation. edge is 'rise' or 'fall'."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise WaveformError("time and value must be equal arrays of two points or more")
    if edge not in ("rise", "fall"):
        raise WaveformError(f"edge is rise or fall, not {edge!r}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
