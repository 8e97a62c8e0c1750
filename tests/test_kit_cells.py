import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "bukrin.toml"
BLOCKS = {"sample_switch", "cdac", "comparator", "ready_detector"}


def kit_cells(paths):
    """Kit cell types instantiated in SPICE files, comments left out."""
    cells = set()
    for path in paths:
        for line in Path(path).read_text().splitlines():
            if not line.lstrip().startswith("*"):
                cells.update(re.findall(r"\bsky130_fd_sc_hd__\w+", line))
    return cells


def simulated_files(config):
    decks = [ROOT / bench["deck"] for bench in config["bench"] if "deck" in bench]
    return [ROOT / "build" / "logic" / "sar_logic.spice", ROOT / "benches" / "converter_fixture.spice",
            *decks, *sorted((ROOT / "benches" / "blocks").glob("*.sp"))]


@pytest.fixture(scope="module")
def config():
    return tomllib.loads(CONFIG.read_text())


@pytest.fixture(scope="module")
def used(config):
    return kit_cells(simulated_files(config))


def test_logic_and_fixtures_use_kit_cells(used):
    assert {"sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__buf_2"} <= used


def test_every_kit_cell_is_drawn(config, used):
    drawn = {cell["name"] for cell in config["cell"]
             if cell.get("parasitics") == "c" and cell.get("schematic") == ""}
    listed = {cell["name"] for cell in config["cell"] if cell["name"].startswith("sky130_fd_sc_hd__")}
    assert sorted(used - drawn) == []
    assert sorted(listed - used) == []


def test_converter_commands_list_every_kit_cell(config, used):
    commands = [bench for bench in config["bench"] if BLOCKS <= set(bench.get("cell", []))]
    assert {bench["name"] for bench in commands} >= {"accuracy", "levels", "dac_hold", "model"}
    for bench in commands:
        assert sorted(used - set(bench["cell"])) == [], bench["name"]


# INPUTS
def test_comments_are_not_instances(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* sky130_fd_sc_hd__inv_4 in a comment\n"
                    "xa a 0 0 vdd vdd y sky130_fd_sc_hd__nor4_4\n"
                    "+ sky130_fd_sc_hd__buf_2\n")
    assert kit_cells([deck]) == {"sky130_fd_sc_hd__nor4_4", "sky130_fd_sc_hd__buf_2"}


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        kit_cells([tmp_path / "sar_logic.spice"])
