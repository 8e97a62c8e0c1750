import numpy as np
import pytest

from measure import dac, linearity
from measure.transfer import endpoint_inl

BINARY = [float(1 << bit) for bit in range(9)]


def test_binary_weights_are_linear():
    dnl, inl = linearity.dnl_inl(BINARY, BINARY)
    assert len(dnl) == 1022 and len(inl) == 1023
    assert np.max(np.abs(dnl)) == pytest.approx(0.0, abs=1e-12)
    assert np.max(np.abs(inl)) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("side", ["p", "n"])
def test_a_heavy_msb_widens_the_mid_code(side):
    # Bit 8 one LSB heavy moves every transition on its side of mid-scale by one LSB, so the
    # code next to mid-scale on that side is one LSB wide too many, and the end-point line
    # leaves half an LSB at mid-scale, below it for P and above it for N.
    heavy = BINARY[:8] + [257.0]
    weights = (heavy, BINARY) if side == "p" else (BINARY, heavy)
    dnl, inl = linearity.dnl_inl(*weights)
    index = int(np.argmax(np.abs(dnl)))
    assert index + 1 == (512 if side == "p" else 511)
    assert dnl[index] == pytest.approx(1.0, abs=3e-3)
    assert linearity.worst(inl) == pytest.approx(-0.5 if side == "p" else 0.5, abs=2e-3)


def test_worst_keeps_its_sign_in_either_order():
    assert linearity.worst([0.1, -0.3, 0.2]) == -0.3
    assert linearity.worst([-0.1, 0.3, -0.2]) == 0.3
    with pytest.raises(ValueError):
        linearity.worst([])
    with pytest.raises(ValueError):
        linearity.worst([0.1, float("nan")])


def test_falling_transitions_fail():
    with pytest.raises(ValueError):
        linearity.dnl_inl([-value for value in BINARY], [-value for value in BINARY])
    with pytest.raises(ValueError):
        linearity.dnl_inl(BINARY[:8], BINARY)


def test_dc_codes_follow_the_transitions():
    lsb = 2.0 / 1024
    levels = dac.transitions(BINARY, BINARY)
    codes = linearity.dc_codes(BINARY, BINARY, [levels[0] * lsb - 0.1 * lsb, levels[0] * lsb + 0.1 * lsb,
                                                levels[700] * lsb + 0.1 * lsb], lsb)
    assert codes == [0, 1, 701]
    assert linearity.dc_codes(BINARY, BINARY, [0.1 * lsb], lsb, offset=0.2 * lsb) == [511]


def test_ideal_staircase_reads_a_sawtooth():
    # 15 levels 64 LSB apart at a gain of 1: no quantization error from the end-point line.
    lsb = 2.0 / 1024
    levels = [-0.875 + 0.5 * lsb + index * 0.125 for index in range(15)]
    codes = linearity.dc_codes(BINARY, BINARY, levels, lsb)
    assert np.diff(codes).tolist() == [64] * 14
    assert endpoint_inl(codes) == 0
