import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import results_table  # noqa: E402

CASES = Path(__file__).parent / "cases"


def rows_by_name():
    rows = results_table.load_rows(CASES / "results.toml")
    text = results_table.table(rows, results_table.load_values(CASES / "values.csv"))
    return {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[2:-1]]
            for line in text.splitlines()[2:]}


def test_values_land_in_their_corner_columns():
    table = rows_by_name()
    assert table["gain_error"] == ["`accuracy.gain_error_pct`", "≤ 3 %", "1.67", "", "", "2.11", "schematic"]


def test_worst_sample_follows_the_limit_side():
    table = rows_by_name()
    assert table["offset"][2] == "6.25"
    assert table["offset"][-1] == "extracted"
    assert table["completed"][2:4] == ["32", "31"]
    assert results_table.worst({"min": 1}, [(3.0, ""), (2.0, "")]) == 2.0
    assert results_table.worst({"min": 1}, [(2.0, ""), (3.0, "")]) == 2.0
    assert results_table.worst({"max": 1}, [(2.0, ""), (3.0, "")]) == 3.0
    assert results_table.worst({"max": 1}, [(3.0, ""), (2.0, "")]) == 3.0


def test_garbled_or_missing_values_fail():
    with pytest.raises(results_table.TableError):
        results_table.load_values(CASES / "values_garbled.csv")
    with pytest.raises(results_table.TableError):
        results_table.load_values(CASES / "no_such_file.csv")
    with pytest.raises(results_table.TableError):
        results_table.load_values(CASES / "empty.txt")


def test_readme_without_markers_fails():
    with pytest.raises(results_table.TableError):
        results_table.replace_block("no table here", "| a |")
    text = f"before\n{results_table.BEGIN}\nold\n{results_table.END}\nafter"
    assert "new" in results_table.replace_block(text, "new")
    assert "old" not in results_table.replace_block(text, "new")


def test_main_writes_one_table_per_configuration(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"intro\n{results_table.BEGIN}\nSTALE TABLE\n{results_table.END}\nend\n")
    config, values = str(CASES / "results.toml"), str(CASES / "values.csv")
    results_table.main(["results_table.py", str(readme), "a test run", config, values, config, values])
    text = readme.read_text()
    assert text.count("| gain_error |") == 2
    assert "a test run" in text and "STALE TABLE" not in text
    with pytest.raises(results_table.TableError):
        results_table.main(["results_table.py", str(readme), "a test run", config])


def test_rst_document_gets_a_list_table(tmp_path):
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text(f"Intro\n\n{results_table.RST_BEGIN}\n\nSTALE\n\n{results_table.RST_END}\n")
    config, values = str(CASES / "results.toml"), str(CASES / "values.csv")
    results_table.main(["results_table.py", str(sheet), "a test run", config, values])
    text = sheet.read_text()
    assert "STALE" not in text and ".. list-table::" in text
    block = text[text.index("   * - gain_error"):].splitlines()[:9]
    assert [line.strip() for line in block[1:4]] == ["- ``accuracy.gain_error_pct``", "- ≤ 3 %", "- 1.67"]
    assert block[6].strip() == "- 2.11"
    with pytest.raises(results_table.TableError):
        results_table.main(["results_table.py", str(tmp_path / "none.rst"), "a test run", config, values])


# MAIN CHARACTERISTICS
def main_lines():
    rows = results_table.load_rows(CASES / "main.toml")
    cells = results_table.main_cells(rows, results_table.load_values(CASES / "main_values.csv"))
    return {line[0]: line[1:] for line in cells}


def one_row(limit, values, corners=None):
    row = {"name": "a", "figure": "a.x", "unit": "mV", **limit}
    if corners:
        row["corners"] = corners
    return [row], {("a", corner): [(value, "schematic")] for corner, value in values.items()}


def test_main_characteristics_known_answer():
    lines = main_lines()
    assert list(lines) == [label for label, *_ in results_table.MAIN]
    assert lines["Gain error"] == ["%", "1.671", "2.105", "2.539", "schematic", "1.7", "", "2.5", "schematic"]
    assert lines["SNDR, real-number model"] == ["dB", "59.65", "60.09", "60.09", "schematic",
                                                "59.8", "60.2", "60.2", "schematic"]
    assert lines["Settling error, 1.96 V step"][5:] == ["0.0068", "", "0.0132", "schematic"]
    assert lines["Comparator offset, worst of 30"] == ["mV"] + ["3.875", "3.875", "3.875", "configured"] * 2
    assert lines["Last decision after the sample edge"] == ["ns", "117", "", "125", "schematic", "–", "–", "–", "–"]
    assert lines["Model agreement, transitions"][:4] == ["LSB", "0.08", "0.12", "0.2"]


def test_least_and_largest_in_both_orders():
    main = [("A", ["a"], results_table.NO_ROW)]
    for limit in ({"max": 9}, {"min": 0}):
        for order in ({"ss_cold": 2.0, "ff_hot": 1.0}, {"ss_cold": 1.0, "ff_hot": 2.0}):
            rows, values = one_row(limit, {"tt": 1.5, **order}, ["tt", "ss_cold", "ff_hot"])
            assert results_table.main_cells(rows, values, main)[0][2:5] == ["1", "1.5", "2"]


def test_worst_sample_and_worse_row_at_one_corner():
    for samples in ([(4.0, "configured"), (3.0, "configured")], [(3.0, "configured"), (4.0, "configured")]):
        rows, values = one_row({"max": 9, "samples": 2}, {})
        values[("a", "tt")] = samples
        assert results_table.main_cells(rows, values, [("A", ["a"], results_table.NO_ROW)])[0][2:5] == ["4"] * 3
    for first, second in ((0.5, 0.25), (0.25, 0.5)):
        rows = [{"name": "a", "max": 1, "unit": "mV"}, {"name": "b", "max": 1, "unit": "mV", "corners": ["ss_hot"]}]
        values = {("a", "ss_hot"): [(first, "schematic")], ("a", "ff_hot"): [(0.125, "schematic")],
                  ("b", "ss_hot"): [(second, "schematic")]}
        rows[0]["corners"] = ["ss_hot", "ff_hot"]
        cells = results_table.main_cells(rows, values, [("A", ["a", "b"], results_table.NO_ROW)])[0]
        assert cells[2:5] == ["0.125", "", "0.5"]


def test_missing_row_fails_unless_marked(tmp_path):
    rows = results_table.load_rows(CASES / "main.toml")
    lines = (CASES / "main_values.csv").read_text().splitlines()
    for dropped, message in (("range_spread,", "no values for the row range_spread$"),
                             ("gain_error,ff_hot", "gain_error at ff_hot"),
                             ("settling_range,", "no values for the row settling_range$")):
        values_csv = tmp_path / "values.csv"
        values_csv.write_text("\n".join(line for line in lines if not line.startswith(dropped)) + "\n")
        with pytest.raises(results_table.TableError, match=message):
            results_table.main_cells(rows, results_table.load_values(values_csv))
    rows = [row for row in rows if row["name"] != "model_transition"]
    with pytest.raises(results_table.TableError):
        results_table.main_cells(rows, results_table.load_values(CASES / "main_values.csv"))
    main = [("A", ["agreement"], results_table.NO_ROW)]
    assert results_table.main_cells(rows, results_table.load_values(CASES / "main_values.csv"), main)[0][-4:] == ["–"] * 4


def test_garbled_value_fails(tmp_path):
    values_csv = tmp_path / "values.csv"
    values_csv.write_text((CASES / "main_values.csv").read_text().replace("power,tt,104.9", "power,tt,1O4.9"))
    with pytest.raises(results_table.TableError):
        results_table.main_cells(results_table.load_rows(CASES / "main.toml"), results_table.load_values(values_csv))


def test_rows_of_other_units_or_sides_fail():
    rows = [{"name": "a", "max": 9, "unit": "mV", "corners": ["tt"]},
            {"name": "b", "min": 0, "unit": "mV", "corners": ["tt"]}]
    values = {(name, "tt"): [(1.0, "schematic")] for name in "ab"}
    with pytest.raises(results_table.TableError):
        results_table.main_cells(rows, values, [("A", ["a", "b"], results_table.NO_ROW)])
    rows[1] = {"name": "b", "max": 9, "unit": "ns", "corners": ["tt"]}
    with pytest.raises(results_table.TableError):
        results_table.main_cells(rows, values, [("A", ["a"], ["b"])])


def test_main_option_writes_both_tables(tmp_path):
    sheet = tmp_path / "datasheet.rst"
    markers = (f"{results_table.MAIN_BEGIN}\n\nOLD MAIN\n\n{results_table.MAIN_END}\n\n"
               f"{results_table.RST_BEGIN}\n\nOLD FULL\n\n{results_table.RST_END}\n")
    sheet.write_text("Intro\n\n" + markers)
    config, values = str(CASES / "main.toml"), str(CASES / "main_values.csv")
    results_table.main(["results_table.py", "--main", str(sheet), "a test run", config, values])
    text = sheet.read_text()
    assert "OLD" not in text and text.count("a test run") == 2 and ".. list-table::" in text
    grid = [line for line in text.splitlines() if line and line[0] in "+|"]
    assert len({len(line) for line in grid}) == 1
    assert grid[1].split("|")[1:3] == [" Characteristic" + " " * 25, " Unit   "]
    assert "| Gain error " in text and "| 2.539  |" in text
    readme = tmp_path / "README.md"
    readme.write_text(f"{results_table.BEGIN}\n{results_table.END}\n")
    sheet.write_text(f"Intro\n\n{results_table.RST_BEGIN}\n{results_table.RST_END}\n")
    for document in (readme, sheet):
        with pytest.raises(results_table.TableError):
            results_table.main(["results_table.py", "--main", str(document), "a test run", config, values])
    assert "Written" not in sheet.read_text()
