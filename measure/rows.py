"""Rows of the stage, read from the sequencer's phases and the ADC capacitors."""

from dataclasses import dataclass

import numpy as np

from measure.waves import MeasurementError, crossings, last_before, load, value_at

COMMON_MODE = 0.6
LOGIC_THRESHOLD = 0.6
HOLD_DELAY = 25e-9


@dataclass
class Row:
    az_fall: float
    tx_rise: float
    sample_fall: float
    input_difference: float
    hold_p: float
    hold_n: float

    @property
    def output_difference(self):
        return self.hold_p - self.hold_n

    @property
    def common_mode(self):
        return (self.hold_p + self.hold_n) / 2

    def level_error(self):
        """Worst side against 0.6 V plus or minus the input difference."""
        error_p = self.hold_p - (COMMON_MODE + self.input_difference)
        error_n = self.hold_n - (COMMON_MODE - self.input_difference)
        return max(error_p, error_n, key=abs)


def sample_falls(waves):
    return crossings(waves["time"], waves["sample"], LOGIC_THRESHOLD, rising=False)


def read_rows(waves, input_p="col", input_n=None, strobe="tx"):
    """One Row for every falling SAMPLE edge.

    The input difference is the reset level (when AZ falls) minus the signal level (when
    SAMPLE falls). With input_n given, it is that of the pair input_p minus input_n.
    """
    time = waves["time"]
    az_falls = crossings(time, waves["az"], LOGIC_THRESHOLD, rising=False)
    strobes = crossings(time, waves[strobe], LOGIC_THRESHOLD, rising=True)
    rows = []
    for sample_fall in sample_falls(waves):
        az_fall = last_before(az_falls, sample_fall)
        tx_rise = last_before(strobes, sample_fall)
        if tx_rise < az_fall:
            raise MeasurementError(f"row at {sample_fall:.4g} s: no strobe after AZ fell")

        def level(when):
            value = value_at(time, waves[input_p], when)
            if input_n is not None:
                value -= value_at(time, waves[input_n], when)
            return value

        rows.append(Row(
            az_fall=az_fall,
            tx_rise=tx_rise,
            sample_fall=sample_fall,
            input_difference=level(az_fall - 1e-9) - level(sample_fall),
            hold_p=value_at(time, waves["hold_p"], sample_fall + HOLD_DELAY),
            hold_n=value_at(time, waves["hold_n"], sample_fall + HOLD_DELAY),
        ))
    return rows


def load_rows(path, names, stop_time, expected):
    """Waveforms of a stage bench and its rows, which must number expected."""
    waves = load(path, names, stop_time)
    rows = read_rows(waves)
    print(f"read {len(rows)} rows")
    if len(rows) != expected:
        raise MeasurementError(f"{len(rows)} rows, expected {expected}")
    return waves, rows


def check_signs(rows, smallest=0.02):
    """Reject a row whose output step has the opposite sign of its input step."""
    for row in rows:
        if abs(row.input_difference) >= smallest and row.output_difference * row.input_difference <= 0:
            raise MeasurementError(
                f"row at {row.sample_fall:.4g} s: output step {row.output_difference:+.4f} V has the "
                f"opposite sign of input step {row.input_difference:+.4f} V")


def fit_gain(rows):
    """Slope and intercept of the output difference against the input difference."""
    if len(rows) < 2:
        raise MeasurementError("a gain fit needs two rows")
    inputs = np.array([row.input_difference for row in rows])
    outputs = np.array([row.output_difference for row in rows])
    if np.ptp(inputs) < 0.05:
        raise MeasurementError("the rows span less than 50 mV of input")
    slope, intercept = np.polyfit(inputs, outputs, 1)
    return float(slope), float(intercept)


def worst(values):
    """Value of largest magnitude, keeping its sign."""
    values = list(values)
    if not values:
        raise MeasurementError("nothing to take the worst of")
    return max(values, key=abs)


def settling_time(time, signal, start, end, band):
    """Time from start until signal last leaves final +/- band, final being its value at end."""
    final = value_at(time, signal, end)
    window = (time >= start) & (time <= end)
    outside = np.nonzero(np.abs(signal[window] - final) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    times = time[window]
    if last + 1 >= times.size:
        raise MeasurementError("the signal never settles inside the window")
    return float(times[last + 1] - start)
