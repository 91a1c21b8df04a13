"""Model bench: block fits, a short stage run and the model's figures"""

import argparse
import os
import sys
import time

import numpy as np

from measure.cli import report
from measure.rows import check_signs, fit_gain, read_rows
from measure.waves import MeasurementError, load
from model import spice
from model.fit import from_logs
from model.stage import line_deviation

BLOCKS = ("core", "amplifier", "drive", "loop")
STAGE_NAMES = ["az", "tx", "sample", "col", "outp", "outn", "hold_p", "hold_n"]
STAGE_STOP = 3.45e-6
STAGE_ROWS = 4
SWING = 0.6
SWEEP_POINTS = 61


def simulate_blocks(header, netlist, directory):
    logs = {}
    for name in BLOCKS:
        start = time.time()
        print(f"model bench: {name} blocks", flush=True)
        logs[name] = spice.run(f"benches/model_{name}.sp", directory, header, netlist, name)
        print(f"model bench: {name} blocks took {time.time() - start:.0f} s", flush=True)
    return logs


def transistor_rows(header, netlist, directory):
    start = time.time()
    print("model bench: short stage run", flush=True)
    spice.run("benches/model_stage.sp", directory, header, netlist, "stage")
    print(f"model bench: stage run took {time.time() - start:.0f} s", flush=True)
    waves = load(directory / "model_stage.dat", STAGE_NAMES, STAGE_STOP)
    rows = read_rows(waves)
    if len(rows) != STAGE_ROWS:
        raise MeasurementError(f"{len(rows)} rows, expected {STAGE_ROWS}")
    check_signs(rows)
    return rows


def sweep(parameters, swing=SWING, points=SWEEP_POINTS):
    """Column inputs and held outputs over a differential output from 0 to swing."""
    top = swing / parameters.gain_at(swing / 2)
    for _ in range(20):
        reached = float(parameters.held_outputs([top])[0] - parameters.held_outputs([0.0])[0])
        top *= swing / reached
    inputs = np.linspace(0, top, points)
    return inputs, parameters.held_outputs(inputs)


def linearity(parameters):
    inputs, outputs = sweep(parameters)
    return line_deviation(inputs, outputs)[2]


def model_gain(parameters, inputs):
    """Slope of the model's held outputs at the transistor rows' inputs."""
    inputs = np.asarray(inputs, dtype=float)
    if inputs.size < 2 or np.ptp(inputs) < 0.05:
        raise MeasurementError("the rows span less than 50 mV of input")
    return float(np.polyfit(inputs, parameters.held_outputs(inputs), 1)[0])


def write_table(parameters, path, corner):
    lines = ["corner,parameter,value,unit"]
    lines += parameters.csv_lines(corner)
    path.write_text("\n".join(lines) + "\n")


def figures(parameters, rows=None):
    results = {
        "beta": parameters.beta,
        "loop_gain_1khz": parameters.loop_gain,
        "unity_gain_mhz": parameters.unity_hz * 1e-6,
        "hold_gain_error_pct": parameters.hold_gain_error * 100,
        "model_settle_ns": parameters.settling(SWING) * 1e9,
        "model_pedestal_mv": parameters.pedestal * 1e3,
        "linearity_mv": linearity(parameters) * 1e3,
    }
    if rows is not None:
        transistor, _ = fit_gain(rows)
        model = model_gain(parameters, [row.input_difference for row in rows])
        results["transistor_gain"] = transistor
        results["model_gain"] = model
        results["gain_error_pct"] = (model - transistor) / transistor * 100
    return results


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--blocks-only", action="store_true",
                        help="fit the model and skip the stage run")
    options = parser.parse_args(arguments)
    return report(lambda: run_bench(options.blocks_only), "model bench",
                  (spice.SimulationError, MeasurementError, ValueError))


def run_bench(blocks_only):
    """Fit the model at signoff's corner and, unless blocks_only, compare it with the stage."""
    header, netlist, directory = spice.environment()
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        raise spice.SimulationError("SIGNOFF_VDD is not set")
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    parameters = from_logs(simulate_blocks(header, netlist, directory), vdd)
    parameters.save(directory / "parameters.json")
    write_table(parameters, directory / "parameters.csv", corner)
    rows = None if blocks_only else transistor_rows(header, netlist, directory)
    return figures(parameters, rows)

if __name__ == "__main__":
    sys.exit(main())
