"""Supply current in sleep and active power, over both rails."""

import sys

import numpy as np

from measure.cli import run
from measure.rows import sample_falls
from measure.waves import MeasurementError, load

NAMES = ["vdd", "vddl", "i_vdd", "i_vddl", "sample"]
SLEEP_WINDOW = 0.5e-6   # the last ten clock cycles of the run, where the current has settled


def average(time, signal, start, end):
    window = (time >= start) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise MeasurementError(f"no samples between {start:.4g} and {end:.4g} s")
    return float(np.trapezoid(signal[window], time[window]) / (time[window][-1] - time[window][0]))


def drawn(waves, name):
    # ngspice counts a source's current positive from its plus node through the source
    return -waves[name]


def sleep_current(options):
    waves = load(options.dir / "sleep.dat", NAMES, options.stop)
    time = waves["time"]
    start = options.stop - SLEEP_WINDOW
    current = average(time, drawn(waves, "i_vdd") + drawn(waves, "i_vddl"), start, options.stop)
    print(f"VDD {average(time, drawn(waves, 'i_vdd'), start, options.stop) * 1e6:.4f} uA, "
          f"VDDL {average(time, drawn(waves, 'i_vddl'), start, options.stop) * 1e6:.4f} uA")
    if current < 0:
        raise MeasurementError(f"the stage returns {current:.3g} A to its rails")
    return {"supply_ua": current * 1e6}


def active_power(options):
    waves = load(options.dir / "power.dat", NAMES, options.stop)
    time = waves["time"]
    falls = sample_falls(waves)
    if falls.size < 2:
        raise MeasurementError(f"{falls.size} SAMPLE falls, a whole row needs two")
    start, end = float(falls[-2]), float(falls[-1])
    power = drawn(waves, "i_vdd") * waves["vdd"] + drawn(waves, "i_vddl") * waves["vddl"]
    return {"active_mw": average(time, power, start, end) * 1e3}


if __name__ == "__main__":
    mode = sys.argv.pop(1) if len(sys.argv) > 1 else ""
    modes = {"sleep": sleep_current, "power": active_power}
    if mode not in modes:
        print(f"usage: supply.py {{{','.join(modes)}}} --stop SECONDS", file=sys.stderr)
        sys.exit(2)
    sys.exit(run(modes[mode]))
