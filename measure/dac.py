import re

from measure.conversions import BITS

DAC_BITS = BITS - 1
STEP_LINE = re.compile(r"^\s*step_([pn])_(\d+)_lsb\s*=\s*(\S+)\s*$")


def transitions(weights_p, weights_n):
    """Input of each code transition, in the unit of the weights, for codes 1 to 1023.

    The transition into code c is decided at the comparison of c's lowest set bit. Every
    higher decision d has switched DAC bit d - 1, by weights_p where it was 1 and by
    -weights_n where it was 0.
    """
    if len(weights_p) != DAC_BITS or len(weights_n) != DAC_BITS:
        raise ValueError(f"the DAC has {DAC_BITS} bits a side")
    levels = []
    for code in range(1, 1 << BITS):
        lowest = (code & -code).bit_length() - 1
        level = 0.0
        for decision in range(lowest + 1, BITS):
            if (code >> decision) & 1:
                level += weights_p[decision - 1]
            else:
                level -= weights_n[decision - 1]
        levels.append(level)
    return levels


def worst_dnl(weights_p, weights_n):
    """Largest code width error in LSB, against the mean width between the end transitions."""
    levels = transitions(weights_p, weights_n)
    mean = (levels[-1] - levels[0]) / (len(levels) - 1)
    if not mean > 0:
        raise ValueError("the transitions do not rise from code 1 to code 1023")
    return max(abs((upper - lower) / mean - 1.0) for lower, upper in zip(levels, levels[1:]))


def read_steps(text):
    """Step magnitudes of DP[k] and DN[k] from lines 'step_p_K_lsb = X' of a run's log."""
    found = {"p": {}, "n": {}}
    for line in text.splitlines():
        match = STEP_LINE.match(line)
        if not match:
            continue
        side, bit, value = match.group(1), int(match.group(2)), match.group(3)
        try:
            found[side][bit] = float(value)
        except ValueError:
            raise ValueError(f"unreadable step: {line.strip()}") from None
    steps = []
    for side in ("p", "n"):
        missing = [bit for bit in range(DAC_BITS) if bit not in found[side]]
        if missing:
            raise ValueError(f"no step_{side} for bits {missing}")
        steps.append([found[side][bit] for bit in range(DAC_BITS)])
    return steps[0], steps[1]
