from pathlib import Path

import pytest

from measure.bench import FIXTURE, TOP, BenchError
from measure.supplies import GROUPS, anchored_includes, block_power, split_fixture, split_top
from measure.waves import WaveError, Waves

CASES = Path(__file__).resolve().parent / "cases"
SMALL = (CASES / "supplies_top.spice").read_text()
SMALL_GROUPS = {"xfirst": "input", "xsecond": "output"}


def split_small(text=SMALL, groups=SMALL_GROUPS):
    return split_top(text, groups, subcircuit="small")


def test_each_instance_moves_to_its_own_net():
    text, nets = split_small()
    assert nets == ["vdd_input", "vdd_output"]
    lines = text.splitlines()
    assert lines[:3] == [".subckt small A B OUT VDD VSS", "+ vdd_input vdd_output", "* a block on two lines"]
    assert "+ vdd_input VSS stage" in lines
    assert "xsecond MID OUT vdd_output VSS stage" in lines


def test_converter_top_gets_five_block_supplies():
    text, nets = split_top(TOP.read_text())
    assert nets == ["vdd_comparator", "vdd_dac_drivers", "vdd_logic", "vdd_ready_detector", "vdd_switches"]
    body = text[text.index("* SAMPLING"):]
    assert " VDD " not in body
    assert "xswitch_p VINP TOPP START HOLD_P vdd_switches VSS sample_switch" in body
    assert "+ VREFP VREFN vdd_dac_drivers VSS cdac" in body
    assert "xready OUTP OUTN RUN FIRE READY CLKC SETTLED vdd_ready_detector VSS ready_detector" in body
    assert "DONE TEST_OUT vdd_logic VSS sar_logic" in body
    assert body.count("vdd_comparator") == 1
    assert text.count("vdd_dac_drivers VSS cdac") == 2


def test_element_on_the_supply_outside_a_block_fails():
    with pytest.raises(BenchError, match="cleak"):
        split_small(SMALL.replace("cload OUT VSS 5f", "cleak OUT VDD 5f"))


def test_instance_outside_the_groups_fails():
    with pytest.raises(BenchError, match="xsecond"):
        split_small(groups={"xfirst": "input"})


def test_missing_instance_fails():
    with pytest.raises(BenchError, match="xthird"):
        split_small(groups={**SMALL_GROUPS, "xthird": "input"})


def test_two_supply_pins_fail():
    with pytest.raises(BenchError, match="2 VDD pins"):
        split_small(SMALL.replace("MID OUT VDD", "MID VDD VDD"))


def test_missing_subcircuit_or_port_fails():
    with pytest.raises(BenchError):
        split_top(SMALL, SMALL_GROUPS, subcircuit="nokit")
    with pytest.raises(BenchError):
        split_small(SMALL.replace("OUT VDD VSS\n*", "OUT VSS\n*"))


def test_fixture_feeds_each_net_from_its_own_source():
    nets = ["vdd_input", "vdd_output"]
    text = split_fixture(FIXTURE.read_text(), nets)
    assert "+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done test_out vdd 0 " \
           "vdd_input vdd_output bukrin_adc" in text
    assert "vdd_input vdd_input 0 {vdd}" in text
    assert "vdd_output vdd_output 0 {vdd}" in text
    assert "vdd vdd 0 {vdd}" in text


def test_fixture_needs_one_converter_instance():
    fixture = FIXTURE.read_text()
    with pytest.raises(BenchError):
        split_fixture(fixture.replace("xdut ", "xother "), ["vdd_input"])
    with pytest.raises(BenchError):
        split_fixture(fixture + "xdut a b bukrin_adc\n", ["vdd_input"])
    with pytest.raises(BenchError):
        split_fixture(fixture.replace("0 bukrin_adc", "0 nokit"), ["vdd_input"])


def test_every_group_of_the_converter_is_a_known_block():
    assert set(GROUPS.values()) == {"switches", "dac_drivers", "comparator", "ready_detector", "logic"}


def supply_waves():
    # 10 uA drawn in the first 100 ns, 30 uA after it on one net; the other net draws 2 uA throughout
    time = [index * 1e-9 for index in range(301)]
    first = [-10e-6 if when < 100e-9 else -30e-6 for when in time]
    return Waves(time, {"i:vdd_a": first, "i:vdd_b": [-2e-6] * len(time)})


def test_block_power_known_answer():
    powers = block_power(supply_waves(), ["vdd_a", "vdd_b"], 1.8, 100e-9, 300e-9)
    assert powers["vdd_a"] == pytest.approx(54e-6, rel=0.01)
    assert powers["vdd_b"] == pytest.approx(3.6e-6, rel=1e-6)
    whole = block_power(supply_waves(), ["vdd_a"], 1.8, 0.0, 300e-9)["vdd_a"]
    assert whole == pytest.approx(1.8 * 70e-6 / 3, rel=0.01)


def test_block_power_of_a_missing_supply_fails():
    with pytest.raises(WaveError):
        block_power(supply_waves(), ["vdd_a", "vdd_c"], 1.8, 100e-9, 300e-9)


def test_relative_include_is_anchored_to_its_folder(tmp_path):
    (tmp_path / "part.spice").write_text("* part\n")
    text = anchored_includes(".include part.spice\n.include /abs/kept.spice\n.include $ROOT/kept.spice\n", tmp_path)
    assert text.splitlines() == [f".include {tmp_path / 'part.spice'}", ".include /abs/kept.spice",
                                 ".include $ROOT/kept.spice"]


def test_missing_relative_include_fails(tmp_path):
    with pytest.raises(BenchError):
        anchored_includes(".include absent.spice\n", tmp_path)


def test_converter_top_includes_resolve():
    text = anchored_includes(TOP.read_text(), TOP.parent)
    assert f".include {TOP.parent / 'sample_switch_well.spice'}" in text
