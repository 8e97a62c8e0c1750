#!/usr/bin/env python3
"""Writes the real-number model's default block figures from the model bench's log at tt.

usage: model_defaults.py COMMAND_LOG [MODEL_SV]
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.model import KEYS  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "bukrin_adc.sv"
BEGIN = "    // DEFAULTS BEGIN\n"
END = "    // DEFAULTS END\n"
LINE = re.compile(r"^param_(\w+)\s*=\s*(\S+)\s*$")
ARRAYS = {"ron_ohm": 6, "weight_p": 9, "weight_n": 9}


def read_record(text):
    """{key: printed value} of the lines 'param_KEY = VALUE'; each key once, a number."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        key, value = match.groups()
        if key not in KEYS:
            raise ValueError(f"unknown figure param_{key}")
        if key in found:
            raise ValueError(f"param_{key} printed twice")
        try:
            float(value)
        except ValueError:
            raise ValueError(f"unreadable figure: {line.strip()}") from None
        found[key] = value
    missing = [key for key in KEYS if key not in found]
    if missing:
        raise ValueError(f"no figure for {', '.join(missing)}")
    return found


def defaults_block(record):
    lines = []
    for name, count in ARRAYS.items():
        values = ", ".join(record[f"{name}_{index}"] for index in range(count))
        lines.append(f"    real {name} [0:{count - 1}] = '{{{values}}};\n")
    arrayed = {f"{name}_{index}" for name, count in ARRAYS.items() for index in range(count)}
    for key in KEYS:
        if key not in arrayed:
            lines.append(f"    real {key} = {record[key]};\n")
    return "".join(lines)


def read_defaults(text):
    """{key: value} of the model's defaults between the markers."""
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise ValueError("the model lacks its defaults markers")
    block = text[text.index(BEGIN) + len(BEGIN):text.index(END)]
    values = {}
    for line in block.splitlines():
        match = re.fullmatch(r"\s*real (\w+)(?: \[0:(\d+)\])? = '?\{?([^;}]+)\}?;", line)
        if not match:
            raise ValueError(f"unreadable default: {line.strip()}")
        name, last, value = match.groups()
        if last is None:
            values[name] = float(value)
            continue
        items = [float(item) for item in value.split(",")]
        if len(items) != int(last) + 1:
            raise ValueError(f"{name} has {len(items)} values")
        values.update({f"{name}_{index}": item for index, item in enumerate(items)})
    return values


def main(log, model=MODEL):
    record = read_record(Path(log).read_text())
    text = Path(model).read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise SystemExit(f"model_defaults: {model} lacks its defaults markers")
    start = text.index(BEGIN) + len(BEGIN)
    Path(model).write_text(text[:start] + defaults_block(record) + text[text.index(END):])


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        raise SystemExit(__doc__.strip())
    main(*sys.argv[1:])
