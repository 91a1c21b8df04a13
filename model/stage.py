"""Equations of the firn-hold stage"""

import math

import numpy as np


def feedback_factor(cs, cf, ct, core_parasitic, input_capacitance, feedback_capacitance=0.0):
    """beta = (Cf + Cio)/(Cs + Cf + Ct + Cp + Cin)

    Cs, Cf and Ct are the sampling, feedback and test capacitors on one summing node, and
    Cp is the rest of that node's capacitance in the extracted core (switch junctions,
    the closed dummy's channel and the wiring). Cin is the amplifier's differential input
    capacitance per side with its outputs held, and Cio its own input-to-output
    capacitance (the input pair's gate to drain, carried to the output by the folding
    node), which acts as part of the feedback capacitor. All are in farads.
    """
    total = cs + cf + ct + core_parasitic + input_capacitance
    if total <= 0:
        raise ValueError("the summing node's capacitance must be positive")
    return (cf + feedback_capacitance) / total


def closed_loop_gain(cs, cf, open_loop_gain, beta, feedback_capacitance=0.0):
    """G = Cs/(Cf + Cio) / (1 + 1/(A(Vout)*beta))

    G is the incremental differential gain from the column to the amplifier's outputs at
    the differential output Vout. A(Vout) is the amplifier's open-loop differential gain
    there, beta the feedback factor and Cio the amplifier's input-to-output capacitance.
    The held gain of a row is G times (1 + k), where k is the slope of the column ADC's
    hold step against the output.
    """
    open_loop_gain = np.asarray(open_loop_gain, dtype=float)
    if np.any(open_loop_gain <= 0) or beta <= 0:
        raise ValueError("open-loop gain and feedback factor must be positive")
    return cs / (cf + feedback_capacitance) / (1 + 1 / (open_loop_gain * beta))


def settling_time(step, unity_hz, slew_current, transconductance, beta, accuracy=1e-3):
    """t = (V - Vlin)/SR + ln(Vlin/(accuracy*V))/(2*pi*fu) for V > Vlin, else ln(1/accuracy)/(2*pi*fu)

    V is the differential output step and fu the unity-gain frequency of the amplify
    loop. Vlin = Islew/(gm*beta) is the output error at which the input pair's current
    reaches the slew current Islew of one output, gm being the current of one output per
    volt of differential input. The loop slews at SR = 2*pi*fu*Vlin above Vlin and
    settles exponentially below it. The column's own step and the TX edge are not part
    of t.
    """
    if step <= 0 or unity_hz <= 0 or slew_current <= 0 or transconductance <= 0 or beta <= 0:
        raise ValueError("settling needs a positive step, unity-gain frequency, slew current, gm and beta")
    omega = 2 * math.pi * unity_hz
    linear = slew_current / (transconductance * beta)
    if step <= linear:
        return math.log(1 / accuracy) / omega
    slew_rate = omega * linear
    return (step - linear) / slew_rate + math.log(linear / (accuracy * step)) / omega


def pedestal(offset, charge_p, charge_n, cf):
    """P = Vos + (Qp - Qn)/Cf

    P is the differential output pedestal of a zero-input row. Vos is the amplifier's
    differential output offset in unity gain, which reset stores and amplify passes at
    gain 1. Qp and Qn are the residual charges that the AZ switches and their dummies
    leave on the INP and INN summing nodes when AZ opens; each moves its own output by
    minus its charge over Cf.
    """
    if cf <= 0:
        raise ValueError("Cf must be positive")
    return offset + (charge_p - charge_n) / cf


def amplifier_transfer(inputs, levels, open_loop_gains, feedback_capacitances, cs, cf, total):
    """Differential output for each column input difference.

    Integrates the incremental gain along the output: Cs*Vin = Cf*Vout + the integral of
    Cio dV plus Ctot times the integral of dV/A over 0 to Vout. The open-loop gain and
    Cio are interpolated between the simulated levels and mirrored for negative outputs.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.size < 2 or np.any(np.diff(levels) <= 0) or levels[0] != 0:
        raise ValueError("levels must rise from 0 V")
    grid = np.linspace(-levels[-1], levels[-1], 4001)
    magnitude = np.abs(grid)
    gain = np.interp(magnitude, levels, open_loop_gains)
    feedback = np.interp(magnitude, levels, feedback_capacitances)
    if np.any(gain <= 0):
        raise ValueError("open-loop gain must be positive")
    charge = cf * grid + _integral(grid, feedback) + total * _integral(grid, 1 / gain)
    charge -= np.interp(0.0, grid, charge)
    column = charge / cs
    inputs = np.asarray(inputs, dtype=float)
    if np.any(inputs < column[0]) or np.any(inputs > column[-1]):
        raise ValueError("input outside the simulated output range")
    return np.interp(inputs, column, grid)


def held(outputs, levels, steps):
    """Output held on the column ADC: the output plus its hold step.

    The hold step is a quadratic fit over the simulated outputs, so that it extends a
    few millivolts past them.
    """
    if len(levels) < 3:
        raise ValueError("the hold step needs three levels")
    curve = np.polyfit(levels, steps, 2)
    outputs = np.asarray(outputs, dtype=float)
    return outputs + np.polyval(curve, outputs)


def line_deviation(inputs, outputs):
    """Slope, intercept and largest deviation from the least-squares line."""
    slope, intercept = np.polyfit(inputs, outputs, 1)
    deviation = np.asarray(outputs) - (slope * np.asarray(inputs) + intercept)
    return float(slope), float(intercept), float(np.max(np.abs(deviation)))


def _integral(x, y):
    steps = np.diff(x) * (y[1:] + y[:-1]) / 2
    return np.concatenate([[0.0], np.cumsum(steps)])
