"""Power-on figures: outputs before the reset is released, test-voltage current, first row."""

import sys

import numpy as np

from measure.cli import run
from measure.rows import LOGIC_THRESHOLD, read_rows
from measure.waves import MeasurementError, crossings, load

STAGES = ["a", "b"]
BENCH_SETTLE = 0.1e-6   # the bench's own sources settle from their start values; the stages' rails rise later
CURRENTS = ["i_vt1_a", "i_vt2_a", "i_vt1_b", "i_vt2_b"]
NAMES = ["rst_n", "az", "tx", "sample",
         *(f"{name}_{stage}" for stage in STAGES
           for name in ["vdd", "vddl", "col", "outp", "outn", "hold_p", "hold_n", "hold"]),
         *CURRENTS]


def reset_release(waves):
    rises = crossings(waves["time"], waves["rst_n"], LOGIC_THRESHOLD, rising=True)
    if rises.size != 1:
        raise MeasurementError(f"{rises.size} rising RST_N edges, expected one")
    return float(rises[0])


def stage_waves(waves, stage):
    """The waveforms of one stage under the names that read_rows expects."""
    own = {name: waves[f"{name}_{stage}"] for name in ["col", "outp", "outn", "hold_p", "hold_n"]}
    return {"time": waves["time"], "az": waves["az"], "tx": waves["tx"], "sample": waves["sample"],
            **own}


def figures(options):
    waves = load(options.dir / "poweron.dat", NAMES, options.stop)
    time = waves["time"]
    release = reset_release(waves)
    print(f"reset released at {release * 1e6:.3f} us")

    # highest output of either stage while the rails come up
    settled = time >= BENCH_SETTLE
    before = settled & (time < release)
    highest = 0.0
    for stage in STAGES:
        for side in ["outp", "outn"]:
            peak = float(np.max(waves[f"{side}_{stage}"][before]))
            print(f"  {side}_{stage}: highest {peak:.4f} V before the reset is released")
            highest = max(highest, peak)

    # test-voltage current over the rest of the run
    current = max(float(np.max(np.abs(waves[name][settled]))) for name in CURRENTS)

    # the one row after the wake, in both stages
    errors = {}
    for stage in STAGES:
        rows = [row for row in read_rows(stage_waves(waves, stage)) if row.sample_fall > release]
        if len(rows) != 1:
            raise MeasurementError(f"stage {stage}: {len(rows)} rows after the reset, expected one")
        row = rows[0]
        errors[stage] = row.level_error()
        print(f"  stage {stage}: input {row.input_difference:+.4f} V, held {row.hold_p:.4f} / "
              f"{row.hold_n:.4f} V")
    level_error = max(errors.values(), key=abs)
    return {
        "max_output_v": highest,
        "vt_current_ua": current * 1e6,
        "level_error_mv": abs(level_error) * 1e3,
        "level_error_vdd_first_mv": abs(errors["a"]) * 1e3,
        "level_error_vddl_first_mv": abs(errors["b"]) * 1e3,
    }


if __name__ == "__main__":
    sys.exit(run(figures))
