"""Test-mode steps on the bus, for each starting voltage of the bus wires."""

import sys

import numpy as np

from measure.cli import run
from measure.rows import LOGIC_THRESHOLD, worst
from measure.waves import MeasurementError, crossings, load, value_at

NAMES = ["pd", "az", "sample", "tv1", "tv2", "vt1", "vt2", "outp", "outn", "tbusp", "tbusn"]
STARTS = ["bus_low", "bus_high"]
CT_OVER_CF = 1.0
BUS_DELAY = 1e-9


def steps(waves):
    """Bus steps of every VT row against the baseline row before it, as (k, step, design)."""
    time = waves["time"]
    az_falls = crossings(time, waves["az"], LOGIC_THRESHOLD, rising=False)
    results = []
    baseline = None
    for sample_fall in crossings(time, waves["sample"], LOGIC_THRESHOLD, rising=False):
        earlier = az_falls[az_falls < sample_fall]
        if earlier.size == 0:
            continue
        reset = float(earlier[-1]) - 1e-9
        bus = (value_at(time, waves["tbusp"], sample_fall - BUS_DELAY)
               - value_at(time, waves["tbusn"], sample_fall - BUS_DELAY))
        active = [k for k in (1, 2) if value_at(time, waves[f"tv{k}"], reset) > LOGIC_THRESHOLD]
        if len(active) > 1:
            raise MeasurementError(f"row at {sample_fall:.4g} s: TV1 and TV2 both on")
        if not active:
            baseline = bus
            continue
        if baseline is None:
            continue
        k = active[0]
        design = value_at(time, waves[f"vt{k}"], reset) * CT_OVER_CF
        step = bus - baseline
        if step * design <= 0:
            raise MeasurementError(f"row at {sample_fall:.4g} s: step {step:+.4f} V against {design:+.4f} V")
        results.append((k, step, design))
    return results


def highest_output(waves):
    """Highest output voltage once PD has first fallen.

    Before that the phases are those of the bench's power-on, with no sequencer reset yet;
    that state belongs to the power-on bench, not to test mode.
    """
    time = waves["time"]
    falls = crossings(time, waves["pd"], LOGIC_THRESHOLD, rising=False)
    if falls.size == 0:
        raise MeasurementError("PD never fell")
    after = time >= falls[0]
    return max(float(np.max(waves["outp"][after])), float(np.max(waves["outn"][after])))


def figures(options):
    errors = {1: [], 2: []}
    highest = -np.inf
    for start in STARTS:
        waves = load(options.dir / f"testmode_{start}.dat", NAMES, options.stop)
        found = steps(waves)
        for k, step, design in found:
            error = (step / design - 1) * 100
            print(f"  {start}: VT{k} step {step * 1e3:.2f} mV, design {design * 1e3:.2f} mV, error {error:+.2f}%")
            errors[k].append(error)
        for k in (1, 2):
            if not any(found_k == k for found_k, _, _ in found):
                raise MeasurementError(f"{start}: no VT{k} row after a baseline row")
        highest = max(highest, highest_output(waves))
    return {
        "step1_error_pct": worst(errors[1]),
        "step2_error_pct": worst(errors[2]),
        "max_output_v": highest,
    }


if __name__ == "__main__":
    sys.exit(run(figures))
