"""Synthetic bench waveforms with known steps and pedestals."""

import numpy as np

STEP = 1e-9
CYCLE = 50e-9
HIGH = 1.2


class Waveform:
    """Phases and outputs of a stage with an exact gain and pedestal."""

    def __init__(self, stop):
        self.time = np.arange(0, stop + STEP / 2, STEP)
        self.columns = {}

    def set(self, name, values):
        self.columns[name] = np.asarray(values, dtype=float)

    def pulse(self, name, start, end):
        column = self.columns.setdefault(name, np.zeros_like(self.time))
        column[(self.time >= start) & (self.time < end)] = HIGH

    def write(self, path, names=None, stop=None):
        names = names or list(self.columns)
        keep = self.time <= (stop if stop is not None else self.time[-1])
        with open(path, "w") as out:
            out.write(" ".join(["time", *names]) + "\n")
            for index in np.nonzero(keep)[0]:
                out.write(" ".join(f"{value:.9e}" for value in
                                   [self.time[index], *(self.columns[n][index] for n in names)]) + "\n")


def rows_waveform(levels, gain=2.0, pedestal=0.0, common_mode=0.6, start=100e-9,
                  stretch_last=0.0, tau=5e-9, sleep_fall=None):
    """Rows of (reset, signal) column levels through an ideal stage.

    Returns the waveform and the SAMPLE fall time of every row.
    """
    length = 12 * CYCLE
    stop = start + len(levels) * length + stretch_last + 2 * CYCLE
    wave = Waveform(stop)
    time = wave.time
    col = np.full_like(time, levels[0][0])
    difference = np.zeros_like(time)
    target = np.zeros_like(time)
    falls = []
    for index, (reset, signal) in enumerate(levels):
        row = start + index * length
        extra = stretch_last if index == len(levels) - 1 else 0.0
        tx = row + 7 * CYCLE
        fall = row + 11 * CYCLE + extra
        wave.pulse("az", row, row + 6 * CYCLE)
        wave.pulse("tx", tx, tx + CYCLE)
        wave.pulse("sample", row + 4 * CYCLE, fall)
        col[(time >= row) & (time < tx)] = reset
        col[time >= tx] = signal
        amplify = (time >= tx) & (time < fall + CYCLE)
        target[amplify] = gain * (reset - signal) + pedestal
        falls.append(fall)
        if index == len(levels) - 1:
            target[time >= fall + CYCLE] = gain * (reset - signal) + pedestal
    # first-order settling towards each target
    for index in range(1, time.size):
        difference[index] = difference[index - 1] + (target[index] - difference[index - 1]) * (STEP / tau)
    wave.set("col", col)
    wave.set("outp", common_mode + difference / 2)
    wave.set("outn", common_mode - difference / 2)
    hold_p = wave.columns["outp"].copy()
    hold_n = wave.columns["outn"].copy()
    for fall in falls:
        frozen = (time >= fall) & (time < fall + CYCLE)
        at = np.searchsorted(time, fall)
        hold_p[frozen] = hold_p[at]
        hold_n[frozen] = hold_n[at]
    wave.set("hold_p", hold_p)
    wave.set("hold_n", hold_n)
    if sleep_fall is not None:
        wave.set("sleep", np.where(time < sleep_fall, HIGH, 0.0))
    return wave, falls
