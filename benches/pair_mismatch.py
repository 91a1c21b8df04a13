"""Mismatch of diode-connected sg13_hv pairs, for sizing matched devices."""

import argparse
import os
import re
import statistics
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# name, device, total W (um), L (um), fingers per unit, units per device, current (A)
PAIRS = [
    ("p600x0.4", "pmos", 600, 0.4, 60, 1, 36e-6),
    ("p300x0.8", "pmos", 300, 0.8, 30, 1, 36e-6),
    ("p300x0.8_4u", "pmos", 300, 0.8, 8, 4, 36e-6),
    ("p300x1.0_4u", "pmos", 300, 1.0, 8, 4, 36e-6),
    ("p400x1.0_4u", "pmos", 400, 1.0, 10, 4, 36e-6),
    ("n400x1", "nmos", 400, 1.0, 40, 1, 44e-6),
    ("n176x1_11u", "nmos", 176, 1.0, 2, 11, 44e-6),
    ("n352x2_11u", "nmos", 352, 2.0, 5, 11, 44e-6),
    ("n528x3_11u", "nmos", 528, 3.0, 5, 11, 44e-6),
]


def deck(seed, pairs, corner, temp, vdd):
    """One deck holding every pair, so each seed is one ngspice run."""
    lines = [
        "* pair mismatch",
        f".lib {MODELS}/models/cornerMOShv.lib mos_{corner}_mismatch",
        f".option seed={seed}",
        f".temp {temp}",
        f"vdd vdd 0 {vdd}",
    ]
    for name, kind, width, length, fingers, units, current in pairs:
        for side in "ab":
            gate = f"g_{name}_{side}".replace(".", "p")
            for unit in range(units):
                w = width / units
                if kind == "pmos":
                    lines.append(f"x{gate}_{unit} {gate} {gate} vdd vdd sg13_hv_pmos "
                                 f"w={w}u l={length}u ng={fingers}")
                else:
                    lines.append(f"x{gate}_{unit} {gate} {gate} 0 0 sg13_hv_nmos "
                                 f"w={w}u l={length}u ng={fingers}")
            if kind == "pmos":
                lines.append(f"i{gate} {gate} 0 {current}")
            else:
                lines.append(f"i{gate} vdd {gate} {current}")
    lines += [".control", "set num_threads=1", "op"]
    for name, kind, *_ in pairs:
        a = f"g_{name}_a".replace(".", "p")
        b = f"g_{name}_b".replace(".", "p")
        lines.append(f"echo \"pair {name} $&v({a}) $&v({b})\"")
        device = f"n.x{a}_0.nsg13_hv_{kind}"
        lines.append(f"echo \"device {name} $&@{device}[gm] $&@{device}[ids] "
                     f"$&@{device}[vdss] $&@{device}[cgg]\"")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_seed(seed, pairs, corner, temp, vdd):
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        init = "".join(f"osdi '{MODELS}/osdi/{name}'\n" for name in OSDI)
        (folder / ".spiceinit").write_text(init)
        (folder / "pair.sp").write_text(deck(seed, pairs, corner, temp, vdd))
        result = subprocess.run(["ngspice", "-b", "pair.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=300)
    gates, devices = {}, {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "pair":
            gates[fields[1]] = float(fields[2]) - float(fields[3])
        elif len(fields) == 6 and fields[0] == "device":
            devices[fields[1]] = [float(value) for value in fields[2:]]
    if result.returncode != 0 or len(gates) != len(pairs):
        raise RuntimeError(f"seed {seed}: ngspice failed\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return gates, devices


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", type=int, default=34)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vdd", type=float, default=3.3)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", default="", help="regular expression on the pair names")
    options = parser.parse_args()
    pairs = [pair for pair in PAIRS if re.search(options.only, pair[0])]

    # run every seed
    results = []
    with ThreadPoolExecutor(options.jobs) as pool:
        futures = [pool.submit(run_seed, seed, pairs, options.corner, options.temp, options.vdd)
                   for seed in range(1, options.seeds + 1)]
        for seed, future in enumerate(futures, 1):
            results.append(future.result())
            print(f"seed {seed} done", flush=True)

    # tabulate sigma of the gate difference
    print(f"\n{options.seeds} seeds of mos_{options.corner}_mismatch at {options.temp:g} C")
    print(f"{'pair':14} {'I uA':>5} {'units':>5} {'area um2':>8} {'sigma mV':>8} {'mean mV':>7} "
          f"{'gm/ID':>5} {'vdsat mV':>8} {'cgg fF':>6} {'sigma nA':>8}")
    for name, kind, width, length, fingers, units, current in pairs:
        differences = [gates[name] * 1e3 for gates, _ in results]
        gm, ids, vdss, cgg = results[0][1][name]
        sigma = statistics.stdev(differences)
        gm_ratio = gm / abs(ids)
        print(f"{name:14} {current * 1e6:5.0f} {units:5d} {width * length:8.0f} {sigma:8.3f} "
              f"{statistics.mean(differences):7.3f} {gm_ratio:5.1f} {vdss * 1e3:8.0f} "
              f"{cgg * 1e15 * units:6.0f} {sigma * gm_ratio * current * 1e6:8.1f}")


if __name__ == "__main__":
    sys.exit(main())
