"""Stage model of the datasheet test."""


def feedback_factor(cs, cf, cin):
    """beta = Cf / (Cs + Cf + Cin)

    Cs and Cf are the sampling and feedback capacitors, and Cin is the amplifier's input
    capacitance.
    """
    return cf / (cs + cf + cin)


def closed_loop_gain(ratio, gain, beta):
    """G = Cs/Cf / (1 + 1/(A*beta))

    A is the open-loop gain.
    """
    return ratio / (1 + 1 / (gain * beta))


def settling_time(tau, error):
    """ts = tau * ln(1/error)

    tau is the closed-loop time constant.
    """


def pedestal(charge, cf):
    """Vped = 2 * dQ / Cf

    dQ is the charge left on each summing node.
    """
