import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from logic_netlist import NetlistError, build  # noqa: E402

CASES = ROOT / "tests" / "cases"
KIT = CASES / "logic_kit.spice"
SMALL = CASES / "logic_small.json"
RTL = CASES / "logic_small_rtl.json"
SPEF = CASES / "logic_small.spef"


def small_design():
    return json.loads(SMALL.read_text())


def write_design(tmp_path, design, name="design.json"):
    path = tmp_path / name
    path.write_text(json.dumps(design))
    return path


def write_spef(tmp_path, text):
    path = tmp_path / "design.spef"
    path.write_text(text)
    return path


def small_build(design=SMALL, rtl=RTL, spef=SPEF):
    return build(design, KIT, rtl, spef)


def loads(text):
    return {line.split()[1]: line.split()[3] for line in text.splitlines() if line.startswith("Cnet")}


def test_known_answer():
    text, summary = small_build()
    lines = text.splitlines()
    assert lines[0] == ".subckt tiny Z B Q[1] Q[0] A Y VDD VSS"
    assert "X_1_ Z B VSS VSS VDD VDD _0_ sky130_fd_sc_hd__nand2_1" in lines
    assert "X_2_ B _0_ VDD VSS VSS VDD VDD Q[0] sky130_fd_sc_hd__dfrtp_1" in lines
    assert "Xinv Q[0] VSS VSS VDD VDD Q[1] sky130_fd_sc_hd__clkinv_1" in lines
    assert "Xtie1 VSS VSS VDD VDD Y tie1_spare sky130_fd_sc_hd__conb_1" in lines
    assert "Vshort1 Z A 0" in lines
    assert loads(text) == {"_0_": "0.65f", "A": "2.1f", "B": "3.5f", "Q[0]": "1.2f", "Q[1]": "0.8f",
                           "Y": "0.4f"}
    assert lines[-1] == ".ends tiny"
    assert summary == "tiny: 4 cells, 37 transistors, 6 nets with 8.7 fF extracted"


def test_ports_follow_the_rtl_in_either_order(tmp_path):
    rtl = json.loads(RTL.read_text())
    ports = rtl["modules"]["tiny"]["ports"]
    rtl["modules"]["tiny"]["ports"] = dict(reversed(list(ports.items())))
    text, _ = small_build(rtl=write_design(tmp_path, rtl, "rtl.json"))
    assert text.splitlines()[0] == ".subckt tiny Y A Q[1] Q[0] B Z VDD VSS"


def test_swapped_port_list_fails(tmp_path):
    # The netlist's input A and output Z trade places, as when a positional
    # list meets another order; the check by name and direction stops it.
    design = small_design()
    ports = design["modules"]["tiny"]["ports"]
    ports["A"], ports["Z"] = ports["Z"], ports["A"]
    with pytest.raises(NetlistError, match="port Z is an input in the netlist and an output in the RTL"):
        small_build(design=write_design(tmp_path, design))


def test_renamed_port_fails(tmp_path):
    design = small_design()
    ports = design["modules"]["tiny"]["ports"]
    ports["C"] = ports.pop("B")
    with pytest.raises(NetlistError, match=r"missing \['B'\], extra \['C'\]"):
        small_build(design=write_design(tmp_path, design))


def test_port_width_differs(tmp_path):
    design = small_design()
    design["modules"]["tiny"]["ports"]["Q"]["bits"] = [4]
    with pytest.raises(NetlistError, match="port Q has other bits"):
        small_build(design=write_design(tmp_path, design))


def test_tie_low_goes_to_the_low_pin(tmp_path):
    design = small_design()
    design["modules"]["tiny"]["ports"]["Y"]["bits"] = ["0"]
    text, _ = small_build(design=write_design(tmp_path, design))
    assert "Xtie1 VSS VSS VDD VDD tie1_spare Y sky130_fd_sc_hd__conb_1" in text.splitlines()


def test_upto_port_keeps_declared_order(tmp_path):
    design = small_design()
    design["modules"]["tiny"]["ports"]["Q"]["upto"] = 1
    rtl = json.loads(RTL.read_text())
    rtl["modules"]["tiny"]["ports"]["Q"]["upto"] = 1
    text, _ = small_build(design=write_design(tmp_path, design), rtl=write_design(tmp_path, rtl, "rtl.json"))
    assert text.splitlines()[0] == ".subckt tiny Z B Q[0] Q[1] A Y VDD VSS"


def test_tap_left_out_and_diode_kept(tmp_path):
    design = small_design()
    cells = design["modules"]["tiny"]["cells"]
    cells["tap"] = {"type": "sky130_fd_sc_hd__tapvpwrvgnd_1", "parameters": {}, "connections": {}}
    cells["antenna"] = {"type": "sky130_fd_sc_hd__diode_2", "parameters": {}, "connections": {"DIODE": [3]}}
    text, summary = small_build(design=write_design(tmp_path, design))
    assert "tapvpwrvgnd" not in text
    assert "Xantenna B VSS VSS VDD VDD sky130_fd_sc_hd__diode_2" in text.splitlines()
    assert summary.startswith("tiny: 5 cells, 38 transistors")


def test_capacitance_unit(tmp_path):
    spef = write_spef(tmp_path, SPEF.read_text().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    text, _ = small_build(spef=spef)
    assert loads(text)["B"] == "0.0035f"


def test_net_without_map_entry(tmp_path):
    spef = write_spef(tmp_path, SPEF.read_text().replace("*D_NET *2 0.0035", "*D_NET B 0.0035"))
    text, _ = small_build(spef=spef)
    assert loads(text)["B"] == "3.5f"


def test_net_missing_from_extraction(tmp_path):
    text = SPEF.read_text()
    spef = write_spef(tmp_path, text[:text.index("*D_NET *6")])
    with pytest.raises(NetlistError, match="no extracted capacitance for 1 nets, such as _0_"):
        small_build(spef=spef)


def test_extracted_net_unknown(tmp_path):
    spef = write_spef(tmp_path, SPEF.read_text().replace("*6 _0_", "*6 _9_"))
    with pytest.raises(NetlistError, match="extracted net _9_ is not in the netlist"):
        small_build(spef=spef)


def test_garbled_extraction(tmp_path):
    spef = write_spef(tmp_path, SPEF.read_text().replace("*D_NET *3 0.0012", "*D_NET *3 0.0o12"))
    with pytest.raises(NetlistError, match="unreadable value"):
        small_build(spef=spef)


def test_extraction_without_unit(tmp_path):
    spef = write_spef(tmp_path, SPEF.read_text().replace("*C_UNIT 1 PF\n", ""))
    with pytest.raises(NetlistError, match="C_UNIT"):
        small_build(spef=spef)


def test_cell_missing_from_kit(tmp_path):
    design = small_design()
    design["modules"]["tiny"]["cells"]["inv"]["type"] = "sky130_fd_sc_hd__clkinv_16"
    with pytest.raises(NetlistError, match="clkinv_16 of inv is not in the kit"):
        small_build(design=write_design(tmp_path, design))


def test_unconnected_input(tmp_path):
    design = small_design()
    del design["modules"]["tiny"]["cells"]["inv"]["connections"]["A"]
    with pytest.raises(NetlistError, match="input A of inv"):
        small_build(design=write_design(tmp_path, design))


def test_undefined_bit(tmp_path):
    design = small_design()
    design["modules"]["tiny"]["cells"]["inv"]["connections"]["A"] = ["x"]
    with pytest.raises(NetlistError, match="undefined"):
        small_build(design=write_design(tmp_path, design))


def test_garbled_json(tmp_path):
    path = tmp_path / "design.json"
    path.write_text(SMALL.read_text()[:400])
    with pytest.raises(NetlistError, match="not JSON"):
        small_build(design=path)


def test_no_top_module(tmp_path):
    design = small_design()
    design["modules"]["tiny"]["attributes"] = {}
    with pytest.raises(NetlistError, match="0 top modules"):
        small_build(design=write_design(tmp_path, design))


def test_command_fails_on_garbled_json(tmp_path):
    path = tmp_path / "design.json"
    path.write_text("{\"modules\": {")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "logic_netlist.py"), str(path), str(RTL),
                             str(SPEF), str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "not JSON" in result.stderr
    assert not (tmp_path / "out.spice").exists()
