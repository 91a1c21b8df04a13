"""Sequencer testbench and reset test, on the RTL and on the synthesised gates."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from measure.cli import report
from measure.waves import MeasurementError

COUNT = re.compile(r"^(failures|unknown_outputs) = (\S+)$", re.M)
VERDICT = re.compile(r"^(?:FATAL: \S+: )?(\w+): (PASSED|FAILED|timeout)$", re.M)


def read_counts(text, returncode, name):
    """Failures and unknown outputs of one Icarus run, checked against its verdict."""
    counts = {}
    for key, value in COUNT.findall(text):
        if key in counts:
            raise MeasurementError(f"{name}: {key} printed twice")
        if not value.isdigit():
            raise MeasurementError(f"{name}: unreadable {key} {value!r}")
        counts[key] = int(value)
    for key in ("failures", "unknown_outputs"):
        if key not in counts:
            raise MeasurementError(f"{name}: no {key} line")

    # A run that printed no verdict, or whose exit disagrees with it, crashed
    verdicts = [verdict for _, verdict in VERDICT.findall(text)]
    if len(verdicts) != 1:
        raise MeasurementError(f"{name}: no single verdict line")
    passed = verdicts[0] == "PASSED"
    if passed != (counts["failures"] == 0 and counts["unknown_outputs"] == 0):
        raise MeasurementError(f"{name}: verdict {verdicts[0]} disagrees with its counts")
    if returncode != (0 if passed else 1):
        raise MeasurementError(f"{name}: exit status {returncode} after verdict {verdicts[0]}")
    return counts


def figures(runs):
    """Sum the counts of (name, log text, exit status) runs."""
    if not runs:
        raise MeasurementError("no run to read")
    total = {"failures": 0, "unknown_outputs": 0}
    for name, text, returncode in runs:
        counts = read_counts(text, returncode, name)
        print(f"{name}: failures {counts['failures']}, unknown outputs {counts['unknown_outputs']}")
        for key in total:
            total[key] += counts[key]
    return total


def tool(command, log, name, env=None):
    """Run one build step and fail the bench if it fails."""
    print(f"sequencer: {name}", flush=True)
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT,
                                env={**os.environ, **(env or {})})
    if result.returncode != 0:
        raise MeasurementError(f"{name} failed with status {result.returncode}, see {log}")


def simulate(image, log, name):
    print(f"sequencer: running {name}", flush=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    text = result.stdout + result.stderr
    Path(log).write_text(text)
    return name, text, result.returncode


def cell_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasurementError("PDK_ROOT is not set")
    cells = Path(pdk) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    models = [str(cells / "sg13g2_stdcell.v"), str(cells / "sg13g2_udp.v")]
    for model in models:
        if not Path(model).is_file():
            raise MeasurementError(f"{model}: no cell model")
    return models


def run_bench(work):
    """Synthesise, compile and run every testbench in work; return their runs."""
    models = cell_models()
    work.mkdir(parents=True, exist_ok=True)
    gates = work / "sequencer_gates.v"

    # Synthesise the sources as they stand
    tool(["yosys", "-q", "-l", str(work / "yosys.log"), "-s", "rtl/synth.ys"], work / "synth.log",
         "synthesis", env={"BUILD": str(work.resolve())})
    if not gates.is_file():
        raise MeasurementError(f"synthesis wrote no {gates}")
    return run_designs(work, {"rtl": "rtl/sequencer.sv", "gates": str(gates)}, models)


def run_designs(work, designs, models):
    """Compile and run both testbenches on each (name, netlist) of designs."""
    benches = {"self-check": ("sequencer_tb", "tb/sequencer_tb.sv"),
               "reset": ("sequencer_reset_tb", "tb/sequencer_reset_tb.sv")}
    runs = []
    for bench, (top, source) in benches.items():
        for design, netlist in designs.items():
            name = f"{bench} on {design}"
            image = work / f"{top}_{design}.vvp"
            tool(["iverilog", "-g2012", "-s", top, "-o", str(image), source, netlist, *models],
                 work / f"{top}_{design}_compile.log", f"compiling {name}")
            runs.append(simulate(image, work / f"{top}_{design}.log", name))
    return runs


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/sequencer_bench"),
                        help="work folder for the netlist, images and logs")
    parser.add_argument("--routed", help="routed netlist to run the testbenches on, in place of "
                        "the RTL and a fresh synthesis")
    options = parser.parse_args(arguments)
    work = Path(options.dir)
    if options.routed:
        return report(lambda: routed(work, options.routed), "sequencer bench",
                      (MeasurementError, OSError))
    return report(lambda: figures(run_bench(work)), "sequencer bench", (MeasurementError, OSError))


def routed(work, netlist):
    """Run both testbenches on a routed netlist; a failure or unknown output fails the run."""
    work.mkdir(parents=True, exist_ok=True)
    results = figures(run_designs(work, {"routed": netlist}, cell_models()))
    if results["failures"] or results["unknown_outputs"]:
        raise MeasurementError("the routed netlist fails its testbenches")
    return {}

if __name__ == "__main__":
    sys.exit(main())
