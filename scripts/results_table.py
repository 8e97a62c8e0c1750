#!/usr/bin/env python3
import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
BEGIN = "<!-- results table: begin -->"
END = "<!-- results table: end -->"
RST_BEGIN = ".. results table: begin"
RST_END = ".. results table: end"
HEADER = ["Row", "Figure", "Limit", "tt", "ss_cold", "ss_hot", "ff_hot", "Netlist"]
MAIN_BEGIN = ".. main characteristics: begin"
MAIN_END = ".. main characteristics: end"
RANGES = ["4.0 MS/s", "2.0 MS/s"]
NO_ROW = None

# MAIN CHARACTERISTICS
# Rows of the converter's configuration for each range. A row missing from the values is an
# error unless its range is NO_ROW. Several rows of one range at one corner give their worst, as
# samples do, so only rows of one quantity may share a line.
MAIN = [
    ("Accuracy spread", ["accuracy_spread"], ["range_spread"]),
    ("Gain error", ["gain_error"], ["range_gain_error"]),
    ("Settling error, 1.96 V step", ["settling"], ["settling_long_track", "settling_range"]),
    ("Last decision after the sample edge", ["last_bit"], NO_ROW),
    ("Power at tt", ["power"], ["range_power"]),
    ("Comparator offset, worst of 30", ["offset"], ["offset"]),
    ("Comparator noise, estimate from .noise", ["comparator_noise"], ["comparator_noise"]),
    ("SNDR, real-number model", ["sndr"], ["sndr_range"]),
    ("Switch on-resistance", ["switch_ron"], ["switch_ron_range"]),
    ("Transfer, end-point deviation", ["transfer"], NO_ROW),
    ("Model agreement, codes", ["agreement"], NO_ROW),
    ("Model agreement, transitions", ["model_transition"], NO_ROW),
]


class TableError(Exception):
    pass


def load_rows(config):
    """Every [[spec]] row of a configuration and the files it includes, in file order."""
    path = Path(config)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {config}: {error}") from None
    rows = []
    if "include" in data:
        rows += load_rows(data["include"])
    rows += data.get("spec", [])
    return rows


def load_values(values_csv):
    """Judged values by (row, corner), with the netlist that each came from."""
    try:
        with open(values_csv, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
                raise TableError(f"{values_csv} lacks the columns row, where, value and netlist")
            values = {}
            for number, line in enumerate(reader, start=2):
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise TableError(f"{values_csv} line {number}: value {line['value']!r}") from None
                corner = line["where"].split()[0] if line["where"] else ""
                values.setdefault((line["row"], corner), []).append((value, line["netlist"]))
    except OSError as error:
        raise TableError(f"cannot read {values_csv}: {error}") from None
    if not values:
        raise TableError(f"{values_csv} holds no values")
    return values


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    text = " and ".join(parts) + unit
    return text + (", stretch" if row.get("stretch") else "")


def worst(row, found):
    """The value nearest its limit among several (mismatch samples)."""
    numbers = [value for value, _ in found]
    if "max" in row:
        return max(numbers)
    return min(numbers)


def table_cells(rows, values):
    """One list of cells a row: name, figure, limit, the four corners and the netlists."""
    result = []
    for row in rows:
        cells = []
        netlists = set()
        for corner in CORNERS:
            found = values.get((row["name"], corner))
            if found:
                cells.append(f"{worst(row, found):.4g}")
                netlists.update(netlist for _, netlist in found)
            else:
                cells.append("")
        source = ", ".join(sorted(netlists)) if netlists else "not run"
        result.append([row["name"], f"`{row['figure']}`", limit_text(row)] + cells + [source])
    return result


def table(rows, values):
    lines = ["| " + " | ".join(HEADER) + " |", "|" + "---|" * len(HEADER)]
    for cells in table_cells(rows, values):
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def rst_table(rows, values):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [HEADER] + table_cells(rows, values):
        cells = [cell.replace("`", "``") for cell in cells]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return "\n".join(lines)


def bound_corners(row):
    if "corners" in row:
        return row["corners"]
    return ["tt"] if "samples" in row else CORNERS


def range_cells(names, rows, values):
    """Least, typical (tt) and largest value of some rows over their corners, and the netlists."""
    if names is NO_ROW:
        return ["–"] * 4
    by_corner = {}
    netlists = set()
    for name in names:
        row = rows.get(name)
        if row is None:
            raise TableError(f"the configuration has no row {name}")
        if ("max" in row) != ("max" in rows[names[0]]):
            raise TableError(f"the rows {names[0]} and {name} are bounded on different sides")
        if not any((name, corner) in values for corner in CORNERS):
            raise TableError(f"no values for the row {name}")
        for corner in bound_corners(row):
            if (name, corner) not in values:
                raise TableError(f"no value for the row {name} at {corner}")
        for corner in CORNERS:
            found = values.get((name, corner), [])
            netlists.update(netlist for _, netlist in found)
            if corner in by_corner:
                found = found + [(by_corner[corner], "")]
            if found:
                by_corner[corner] = worst(row, found)
    typical = f"{by_corner['tt']:.4g}" if "tt" in by_corner else ""
    return [f"{min(by_corner.values()):.4g}", typical, f"{max(by_corner.values()):.4g}", ", ".join(sorted(netlists))]


def main_cells(rows, values, main=MAIN):
    """One list of cells a main characteristic: name, unit, then min, typ, max and netlist a range."""
    rows = {row["name"]: row for row in rows}
    result = []
    for label, *ranges in main:
        names = [name for names in ranges if names is not NO_ROW for name in names]
        units = {rows[name].get("unit", "") for name in names if name in rows}
        if len(units) > 1:
            raise TableError(f"{label}: rows in different units ({', '.join(sorted(units))})")
        cells = [label, units.pop() if units else ""]
        for names in ranges:
            cells += range_cells(names, rows, values)
        result.append(cells)
    return result


def grid_table(cells):
    """An RST grid table whose header groups min, typ, max and netlist under each range."""
    header = ["Min", "Typ", "Max", "Netlist"] * len(RANGES)
    widths = [max(len(line[column]) for line in cells + [["Characteristic", "Unit"] + header]) + 2
              for column in range(2 + len(header))]
    group = sum(widths[2:6]) + 3

    def rule(char, spans):
        return "+" + "+".join(char * width for width in spans) + "+"

    def line(texts, spans):
        return "|" + "|".join(f" {text}".ljust(width) for text, width in zip(texts, spans)) + "|"

    lines = [rule("-", widths[:2] + [group] * len(RANGES)),
             line(["Characteristic", "Unit"] + RANGES, widths[:2] + [group] * len(RANGES)),
             "|" + " " * widths[0] + "|" + " " * widths[1] + rule("-", widths[2:]),
             line(["", ""] + header, widths),
             rule("=", widths)]
    for texts in cells:
        lines += [line(texts, widths), rule("-", widths)]
    return "\n".join(lines)


def replace_block(text, block, begin=BEGIN, end=END):
    pattern = re.compile(re.escape(begin) + ".*?" + re.escape(end), re.DOTALL)
    if not pattern.search(text):
        raise TableError(f"the document has no markers {begin!r} and {end!r}")
    return pattern.sub(lambda _: f"{begin}\n{block}\n{end}", text)


def main(argv):
    main_table = argv[1:2] == ["--main"]
    if main_table:
        argv = argv[:1] + argv[2:]
    if len(argv) < 5 or len(argv) % 2 == 0:
        raise TableError("usage: results_table.py [--main] README RUN_NAME CONFIG VALUES_CSV [CONFIG VALUES_CSV ...]")
    readme, run_name = argv[1:3]
    path = Path(readme)
    if not path.is_file():
        raise TableError(f"no document {readme}")
    if path.suffix == ".rst":
        text = path.read_text()
        if main_table:
            # The converter's configuration comes first.
            cells = main_cells(load_rows(argv[3]), load_values(argv[4]))
            block = f"\nWritten by ``scripts/results_table.py`` from the values that signoff judged in {run_name}.\n\n"
            text = replace_block(text, block + grid_table(cells) + "\n", MAIN_BEGIN, MAIN_END)
        parts = [f"\nWritten by ``scripts/results_table.py`` from the values that signoff judged in {run_name}."]
        for config, values_csv in zip(argv[3::2], argv[4::2]):
            parts.append(f"``{config}``\n\n" + rst_table(load_rows(config), load_values(values_csv)))
        path.write_text(replace_block(text, "\n\n".join(parts) + "\n", RST_BEGIN, RST_END))
        return
    if main_table:
        raise TableError("the main characteristics go into the datasheet, an .rst document")
    parts = [f"Written by `scripts/results_table.py` from the values that signoff judged in {run_name}."]
    for config, values_csv in zip(argv[3::2], argv[4::2]):
        parts.append(f"`{config}`\n\n" + table(load_rows(config), load_values(values_csv)))
    path.write_text(replace_block(path.read_text(), "\n\n".join(parts)))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except TableError as error:
        print(f"results_table: {error}", file=sys.stderr)
        sys.exit(1)
