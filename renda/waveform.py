import numpy as np


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file, which writes a time column before every vector."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise ValueError(f"{path}: {data.shape[1]} columns, expected {2 * columns}")
    if data.shape[0] < 2 or not np.all(np.diff(data[:, 0]) > 0):
        raise ValueError(f"{path}: time is not increasing")
    return data[:, 0], [data[:, 2 * i + 1] for i in range(columns)]


def sample_at(time, values, instants):
    """Values interpolated at the given instants, which must lie inside the record."""
    instants = np.asarray(instants, dtype=float)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError("sampling instant outside the record")
    return np.interp(instants, time, values)


def peak_abs(values):
    """Largest magnitude in a record, of either sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("empty or non-finite record")
    return float(np.max(np.abs(values)))
