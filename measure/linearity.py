import numpy as np

from measure import dac


def dnl_inl(weights_p, weights_n):
    """DNL of codes 1 to 1022 and INL at transitions 1 to 1023, in LSB of the end-point line.

    The transitions are those of the noiseless model with these weights: every decision is the
    sign of the held input less the switched weights, so a transition lies where the decisions
    above its code's lowest set bit leave exactly zero. Offsets move every transition alike and
    drop out of the end-point line.
    """
    levels = np.asarray(dac.transitions(weights_p, weights_n))
    mean = (levels[-1] - levels[0]) / (len(levels) - 1)
    if not mean > 0:
        raise ValueError("the transitions do not rise from code 1 to code 1023")
    dnl = np.diff(levels) / mean - 1.0
    inl = (levels - levels[0]) / mean - np.arange(len(levels))
    return dnl, inl


def worst(values):
    """The entry of largest magnitude, with its sign."""
    values = np.asarray(values)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to take the worst of")
    return float(values[np.argmax(np.abs(values))])


def dc_codes(weights_p, weights_n, levels, lsb, offset=0.0):
    """Codes that the noiseless model gives for DC levels, with the transitions of the weights
    shifted by offset (volts at the input)."""
    transitions = np.asarray(dac.transitions(weights_p, weights_n)) * lsb + offset
    return [int(np.count_nonzero(transitions < level)) for level in levels]
