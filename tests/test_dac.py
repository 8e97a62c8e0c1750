import pytest

from measure import dac

IDEAL = [float(1 << bit) for bit in range(9)]


def test_ideal_weights_give_unit_steps():
    levels = dac.transitions(IDEAL, IDEAL)
    assert levels[0] == -511.0
    assert levels[511] == 0.0
    assert levels[-1] == 511.0
    assert all(upper - lower == 1.0 for lower, upper in zip(levels, levels[1:]))
    assert dac.worst_dnl(IDEAL, IDEAL) == pytest.approx(0.0)


def test_heavy_msb_opens_the_mid_code():
    # DP8 half an LSB heavy moves every transition above mid-scale up by 0.5, so code 512 widens
    weights = IDEAL[:8] + [256.5]
    levels = dac.transitions(weights, IDEAL)
    assert levels[512] - levels[511] == pytest.approx(1.5)
    assert levels[767] - levels[766] == pytest.approx(1.0)
    assert dac.worst_dnl(weights, IDEAL) == pytest.approx(0.5, abs=0.01)


def test_either_side_counts():
    light_p = IDEAL[:7] + [127.0, 256.0]
    light_n = IDEAL[:7] + [127.0, 256.0]
    assert dac.worst_dnl(light_p, IDEAL) == pytest.approx(dac.worst_dnl(IDEAL, light_n), abs=0.01)
    assert dac.worst_dnl(light_p, IDEAL) == pytest.approx(1.0, abs=0.01)


def test_attenuation_alone_gives_no_dnl():
    scaled = [0.98 * weight for weight in IDEAL]
    assert dac.worst_dnl(scaled, scaled) == pytest.approx(0.0, abs=1e-9)


def test_steps_are_read_from_a_log():
    text = "\n".join([f"step_p_{bit}_lsb = {2 ** bit}" for bit in range(9)]
                     + [f"step_n_{bit}_lsb = {2 ** bit + 0.25}" for bit in range(9)])
    weights_p, weights_n = dac.read_steps("ngspice noise\n" + text)
    assert weights_p[8] == 256.0
    assert weights_n[0] == 1.25


def test_missing_or_garbled_steps_fail():
    text = "\n".join(f"step_p_{bit}_lsb = 1" for bit in range(9))
    with pytest.raises(ValueError):
        dac.read_steps(text)
    with pytest.raises(ValueError):
        dac.read_steps(text + "\n" + "\n".join(f"step_n_{bit}_lsb = x{bit}" for bit in range(9)))
    with pytest.raises(ValueError):
        dac.transitions(IDEAL[:8], IDEAL)
