from pathlib import Path

import pytest

from measure.waves import WaveError, Waves

CASES = Path(__file__).parent / "cases"


def ramp():
    return Waves.read(CASES / "ramp.txt")


def test_names_are_normalised():
    waves = ramp()
    assert set(waves.signals) == {"ramp", "xdut.tri", "i:vdd"}


def test_rising_crossing_is_interpolated():
    assert ramp().crossings("ramp", 0.9, "rise") == pytest.approx([0.9e-9])


def test_rise_and_fall_are_told_apart():
    waves = ramp()
    assert waves.crossings("xdut.tri", 1.5, "rise") == pytest.approx([1.5e-9])
    assert waves.crossings("xdut.tri", 1.5, "fall") == pytest.approx([2.5e-9])


def test_crossing_window():
    waves = ramp()
    assert waves.crossings("xdut.tri", 0.5, "rise", start=1e-9) == []
    assert waves.crossings("xdut.tri", 0.5, "fall", stop=3e-9) == []


def test_value_at_interpolates():
    assert ramp().value_at("ramp", 2.25e-9) == pytest.approx(2.25)


def test_value_outside_run_fails():
    with pytest.raises(WaveError):
        ramp().value_at("ramp", 5e-9)


def test_average_of_a_ramp_and_of_a_step():
    waves = ramp()
    assert waves.average("ramp", 0, 2e-9) == pytest.approx(1.0)
    assert waves.average("i:vdd", 2e-9, 4e-9) == pytest.approx(-3e-3)
    assert waves.average("i:vdd", 0, 4e-9) == pytest.approx(-2.25e-3)


def test_bad_edge_name():
    with pytest.raises(ValueError):
        ramp().crossings("ramp", 1, "up")


def test_missing_signal_fails():
    with pytest.raises(WaveError, match="no signal"):
        ramp()["done"]


@pytest.mark.parametrize("name", ["garbled_field.txt", "short_row.txt", "no_header.txt",
                                  "backwards.txt", "empty.txt", "absent.txt"])
def test_bad_files_fail(name):
    with pytest.raises(WaveError):
        Waves.read(CASES / name)


def test_peak_finds_the_largest_inside_the_window():
    waves = Waves([0.0, 1.0, 2.0, 3.0, 4.0], {"a": [0.0, 5.0, 1.0, 7.0, 0.0]})
    assert waves.peak("a", 0.0, 2.0) == 5.0
    assert waves.peak("a", 1.5, 4.0) == 7.0
    assert waves.peak("a", 0.0, 0.5) == 2.5
    with pytest.raises(WaveError):
        waves.peak("a", 2.0, 1.0)
