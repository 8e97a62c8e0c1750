import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import model_defaults  # noqa: E402

# The model bench's block figures at tt, mismatch seed 1, that the defaults must carry.
RECORD = CASES / "model_defaults_tt.log"


def record():
    return {key: float(value) for key, value in model_defaults.read_record(RECORD.read_text()).items()}


def test_committed_defaults_are_the_tt_record():
    defaults = model_defaults.read_defaults((ROOT / "model" / "bukrin_adc.sv").read_text())
    expected = record()
    assert sorted(defaults) == sorted(expected)
    stale = {key: (defaults[key], expected[key]) for key in expected if defaults[key] != pytest.approx(expected[key], rel=1e-9)}
    assert stale == {}


def test_written_defaults_read_back(tmp_path):
    model = tmp_path / "model.sv"
    model.write_text("module m;\n    // DEFAULTS BEGIN\n    real old = 1.0;\n    // DEFAULTS END\nendmodule\n")
    model_defaults.main(RECORD, model)
    assert model_defaults.read_defaults(model.read_text()) == record()
    assert "real old" not in model.read_text()


def test_the_model_runs_on_its_defaults(tmp_path):
    # Without plusargs the model's decision times are the record's.
    program = tmp_path / "decision.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "tests/model/decision_tb.sv"),
                    str(ROOT / "model/bukrin_adc.sv"), str(ROOT / "rtl/sar_logic.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(program), "+overdrive_0=1e-3", "+overdrive_1=0.1"],
                            capture_output=True, text=True, check=True)
    times = [float(line.split()[2]) * 1e-9 for line in result.stdout.splitlines() if line.startswith("decision ")]
    assert times == pytest.approx([record()["decision_s_1mv"], record()["decision_s_100mv"]], abs=1e-14)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("param_top_cap_f", "param_top_cap"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("param_settle_delay_s")),
    lambda text: text.replace("param_hold_delay_s = ", "param_hold_delay_s = x"),
    lambda text: text + "param_ron_ohm_0 = 80.0\n",
])
def test_a_garbled_record_fails(change):
    with pytest.raises(ValueError):
        model_defaults.read_record(change(RECORD.read_text()))


def test_a_model_without_markers_fails():
    with pytest.raises(ValueError):
        model_defaults.read_defaults("module m;\n    real top_cap_f = 1e-12;\nendmodule\n")
