"""Model parameters from the block simulations"""

import json
import math
import re
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from model import spice, stage

AMPLIFIER_DECK = "benches/model_amplifier.sp"
HOLD_COPIES = 5
SWITCHED_LOW = 0.1
COMMON_MODE = 0.6
COMMON_MODE_TOLERANCE = 0.02


@dataclass
class Parameters:
    cs: float
    cf: float
    ct: float
    core_parasitic: float
    input_capacitance: float
    levels: list
    open_loop_gains: list
    feedback_capacitances: list
    hold_outputs: list
    hold_steps: list
    unity_hz: float
    loop_gain: float
    phase_margin: float
    slew_current: float
    transconductance: float
    offset: float
    charge_p: float
    charge_n: float

    @property
    def total(self):
        return self.cs + self.cf + self.ct + self.core_parasitic + self.input_capacitance

    @property
    def beta(self):
        return stage.feedback_factor(self.cs, self.cf, self.ct, self.core_parasitic,
                                     self.input_capacitance, self.feedback_capacitances[0])

    def gain_at(self, output):
        """Incremental gain to the amplifier's outputs at one differential output."""
        level = abs(output)
        feedback = float(np.interp(level, self.levels, self.feedback_capacitances))
        beta = stage.feedback_factor(self.cs, self.cf, self.ct, self.core_parasitic,
                                     self.input_capacitance, feedback)
        gain = float(np.interp(level, self.levels, self.open_loop_gains))
        return float(stage.closed_loop_gain(self.cs, self.cf, gain, beta, feedback))

    def amplifier_outputs(self, inputs):
        return stage.amplifier_transfer(inputs, self.levels, self.open_loop_gains,
                                        self.feedback_capacitances, self.cs, self.cf, self.total)

    def held_outputs(self, inputs):
        """Differential output held on the ADC for each column input difference."""
        outputs = self.amplifier_outputs(inputs) + self.pedestal
        return stage.held(outputs, self.hold_outputs, self.hold_steps)

    @property
    def pedestal(self):
        return stage.pedestal(self.offset, self.charge_p, self.charge_n, self.cf)

    @property
    def hold_gain_error(self):
        return float(np.polyfit(self.hold_outputs, self.hold_steps, 1)[0])

    def settling(self, step):
        return stage.settling_time(step, self.unity_hz, self.slew_current,
                                   self.transconductance, self.beta)

    def table(self):
        """Every parameter as (name, value, unit), in the units of the records."""
        rows = [
            ("cs", self.cs * 1e15, "fF"),
            ("cf", self.cf * 1e15, "fF"),
            ("ct", self.ct * 1e15, "fF"),
            ("core_parasitic", self.core_parasitic * 1e15, "fF"),
            ("input_capacitance", self.input_capacitance * 1e15, "fF"),
            ("beta", self.beta, "V/V"),
            ("loop_gain_1khz", self.loop_gain, "V/V"),
            ("unity_gain_frequency", self.unity_hz * 1e-6, "MHz"),
            ("phase_margin", self.phase_margin, "deg"),
            ("transconductance", self.transconductance * 1e6, "uS"),
            ("slew_current", self.slew_current * 1e6, "uA"),
            ("offset", self.offset * 1e3, "mV"),
            ("charge_inp", self.charge_p * 1e18, "aC"),
            ("charge_inn", self.charge_n * 1e18, "aC"),
        ]
        for level, gain, feedback in zip(self.levels, self.open_loop_gains, self.feedback_capacitances):
            name = f"{level * 1e3:.0f}mv"
            rows.append((f"open_loop_gain_{name}", 20 * math.log10(gain), "dB"))
            rows.append((f"feedback_capacitance_{name}", feedback * 1e15, "fF"))
        # Name the hold copies by number, because their outputs differ a little by corner
        for copy, (output, step) in enumerate(zip(self.hold_outputs, self.hold_steps)):
            rows.append((f"hold_output_{copy}", output * 1e3, "mV"))
            rows.append((f"hold_step_{copy}", step * 1e3, "mV"))
        return rows

    def csv_lines(self, corner):
        """The parameter table as corner,parameter,value,unit lines."""
        return [f"{corner},{name},{value:.6g},{unit}" for name, value, unit in self.table()]

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise spice.SimulationError(f"{path}: no model parameters")
        try:
            values = json.loads(path.read_text())
            return check(cls(**values))
        except (ValueError, TypeError) as error:
            raise spice.SimulationError(f"{path}: unreadable parameters ({error})") from None


def amplifier_levels():
    text = (spice.ROOT / AMPLIFIER_DECK).read_text()
    levels = [float(value) for value in re.findall(r"^xol\d+ .* level=(\S+)$", text, re.MULTILINE)]
    if not levels:
        raise spice.SimulationError(f"{AMPLIFIER_DECK}: no open-loop copies")
    return levels


def from_logs(logs, vdd):
    """Parameters from the logs of the core, amplifier, drive and loop decks."""
    capacitance = spice.values(logs["core"], "capacitance",
                               ["cs_n", "cf_n", "ct_n", "cs_p", "cf_p", "total_n", "total_p"])
    residual = spice.values(logs["core"], "residual", ["step_inn", "step_inp", "az", "az_b"])
    if residual["az"] > SWITCHED_LOW or residual["az_b"] < vdd - SWITCHED_LOW:
        raise spice.SimulationError("core: the AZ shifter did not switch")

    levels = amplifier_levels()
    count = len(levels)
    gains = spice.values(logs["amplifier"], "gain",
                         [f"gain{i}" for i in range(count)] + [f"feedback{i}" for i in range(count)])
    if f"gain{count}" in gains:
        raise spice.SimulationError("amplifier: more copies than levels")
    input_capacitance = spice.values(logs["amplifier"], "input", ["capacitance"])["capacitance"]
    drive = spice.values(logs["drive"], "drive", ["offset", "slew", "transconductance"])
    loop = spice.values(logs["loop"], "loop", ["gain_1k", "unity_hz", "margin_deg"])
    hold = spice.values(logs["loop"], "hold",
                        [f"{name}{i}" for name in ("output", "step", "common") for i in range(HOLD_COPIES)])
    for i in range(HOLD_COPIES):
        if abs(hold[f"common{i}"] - COMMON_MODE) > COMMON_MODE_TOLERANCE:
            raise spice.SimulationError(f"loop: hold copy {i} sits at a common mode of {hold[f'common{i}']:.3f} V")

    cs = capacitance["cs_n"]
    cf = (capacitance["cf_n"] + capacitance["cf_p"]) / 2
    ct = capacitance["ct_n"]
    core_total = (capacitance["total_n"] + capacitance["total_p"]) / 2
    return check(Parameters(
        cs=cs,
        cf=cf,
        ct=ct,
        core_parasitic=core_total - cs - cf - ct,
        input_capacitance=input_capacitance,
        levels=levels,
        open_loop_gains=[gains[f"gain{i}"] for i in range(count)],
        feedback_capacitances=[gains[f"feedback{i}"] for i in range(count)],
        hold_outputs=[hold[f"output{i}"] for i in range(HOLD_COPIES)],
        hold_steps=[hold[f"step{i}"] for i in range(HOLD_COPIES)],
        unity_hz=loop["unity_hz"],
        loop_gain=loop["gain_1k"],
        phase_margin=loop["margin_deg"],
        slew_current=drive["slew"],
        transconductance=drive["transconductance"],
        offset=drive["offset"],
        charge_p=residual["step_inp"] * capacitance["total_p"],
        charge_n=residual["step_inn"] * capacitance["total_n"],
    ))


def check(parameters):
    """Reject parameters that no simulation of this stage can give."""
    positive = ["cs", "cf", "ct", "input_capacitance", "unity_hz", "loop_gain",
                "slew_current", "transconductance"]
    for name in positive:
        value = getattr(parameters, name)
        if not math.isfinite(value) or value <= 0:
            raise spice.SimulationError(f"parameter {name} is {value}, not positive")
    if parameters.core_parasitic < 0:
        raise spice.SimulationError("the core's summing nodes hold less than Cs + Cf + Ct")
    if len(parameters.levels) != len(parameters.open_loop_gains) or \
            len(parameters.levels) != len(parameters.feedback_capacitances):
        raise spice.SimulationError("open-loop table and its levels differ in length")
    if any(gain <= 1 for gain in parameters.open_loop_gains):
        raise spice.SimulationError("an open-loop gain is at or below 1")
    if np.ptp(parameters.hold_outputs) < 0.3:
        raise spice.SimulationError("the hold-step copies span less than 0.3 V of output")
    return parameters
