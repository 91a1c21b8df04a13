"""Waveform files and edges."""

from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A waveform could not be measured."""


def load(path, names, stop_time):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Every name must be present, and the waveform must reach stop_time.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasurementError(f"{path}: waveform holds no data")
    header = lines[0].split()
    missing = [name for name in ["time", *names] if name not in header]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path}: ragged table")
    waves = {name: data[:, header.index(name)] for name in ["time", *names]}
    time = waves["time"]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    if time[-1] < stop_time * (1 - 1e-6):
        raise MeasurementError(f"{path}: waveform ends at {time[-1]:.4g} s, before {stop_time:.4g} s")
    return waves


def crossings(time, signal, level, rising):
    """Times where signal crosses level in one direction, interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, signal, when):
    """Signal at a time inside the waveform."""
    if when < time[0] or when > time[-1]:
        raise MeasurementError(f"no sample at {when:.4g} s")
    return float(np.interp(when, time, signal))


def last_before(times, limit):
    """Latest time in times that is not after limit."""
    earlier = times[times <= limit]
    if earlier.size == 0:
        raise MeasurementError(f"no edge before {limit:.4g} s")
    return float(earlier[-1])
