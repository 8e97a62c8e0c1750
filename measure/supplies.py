import re
from pathlib import Path

from measure.bench import BenchError

SUBCIRCUIT = "bukrin_adc"
SUPPLY = "VDD"

# BLOCK SUPPLIES
# The cdac instances draw VDD for their drivers' input stages; their VREFP current is the
# reference's, read at the fixture's own source.
GROUPS = {
    "xswitch_p": "switches",
    "xswitch_n": "switches",
    "xdac_p": "dac_drivers",
    "xdac_n": "dac_drivers",
    "xcomparator": "comparator",
    "xready": "ready_detector",
    "xlogic": "logic",
}


def net_name(group):
    return f"vdd_{group}"


def _statements(text):
    """(first line, last line) of each statement, with its '+' continuation lines."""
    lines = text.splitlines()
    spans = []
    for number, line in enumerate(lines):
        if line.startswith("+") and spans:
            spans[-1][1] = number
        else:
            spans.append([number, number])
    return lines, spans


def _tokens(lines, first, last):
    words = []
    for number in range(first, last + 1):
        line = lines[number]
        if line.lstrip().startswith("*"):
            continue
        line = re.split(r"\s[$;]", line)[0]
        words += line[1:].split() if line.startswith("+") else line.split()
    return words


def _replace(lines, first, last, old, new):
    pattern = re.compile(rf"(?<!\S){re.escape(old)}(?!\S)", re.IGNORECASE)
    count = 0
    for number in range(first, last + 1):
        lines[number], found = pattern.subn(new, lines[number])
        count += found
    return count


def split_top(text, groups=GROUPS, supply=SUPPLY, subcircuit=SUBCIRCUIT):
    """The top level with each instance's supply pin on its group's own net, added as ports.

    Returns (text, nets). Every instance on the supply must be in groups, and every element
    that touches the supply must be an instance, so that no current goes uncounted.
    """
    lines, spans = _statements(text)
    inside = False
    header = None
    seen = set()
    for first, last in spans:
        words = _tokens(lines, first, last)
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == subcircuit:
            inside = True
            header = (first, last)
            if supply.lower() not in (word.lower() for word in words[2:]):
                raise BenchError(f"{subcircuit} has no port {supply}")
            continue
        if keyword.startswith(".ends"):
            inside = False
            continue
        if not inside or keyword.startswith("*") or keyword.startswith("."):
            continue
        name = words[0].lower()
        on_supply = sum(1 for word in words[1:] if word.lower() == supply.lower())
        if not on_supply:
            continue
        if not name.startswith("x"):
            raise BenchError(f"{words[0]} ties {supply} to no block")
        if name not in groups:
            raise BenchError(f"instance {words[0]} on {supply} belongs to no supply group")
        if on_supply != 1:
            raise BenchError(f"instance {words[0]} has {on_supply} {supply} pins")
        _replace(lines, first, last, supply, net_name(groups[name]))
        seen.add(name)
    if header is None:
        raise BenchError(f"no subcircuit {subcircuit}")
    missing = sorted(set(groups) - seen)
    if missing:
        raise BenchError(f"no instance on {supply} named {', '.join(missing)}")

    nets = sorted({net_name(group) for group in groups.values()})
    lines.insert(header[1] + 1, "+ " + " ".join(nets))
    return "\n".join(lines) + "\n", nets


def anchored_includes(text, folder):
    """The text with each relative .include taken from folder, for a copy written elsewhere."""
    def anchor(match):
        name = match.group(2).strip("'\"")
        if name.startswith(("/", "$")):
            return match.group(0)
        path = Path(folder) / name
        if not path.is_file():
            raise BenchError(f"included file {path} does not exist")
        return f"{match.group(1)}{path}"
    return re.sub(r"^(\.include\s+)(\S+)", anchor, text, flags=re.MULTILINE | re.IGNORECASE)


def split_fixture(text, nets, instance="xdut", subcircuit=SUBCIRCUIT):
    """The fixture with the extra supply ports of the converter's instance, each on its own source."""
    lines, spans = _statements(text)
    found = [(first, last) for first, last in spans
             if (words := _tokens(lines, first, last)) and words[0].lower() == instance]
    if len(found) != 1:
        raise BenchError(f"{len(found)} instances named {instance} in the fixture")
    first, last = found[0]
    words = _tokens(lines, first, last)
    if words[-1].lower() != subcircuit:
        raise BenchError(f"{instance} is not a {subcircuit}")
    lines[last] = re.sub(rf"(?<!\S){re.escape(words[-1])}\s*$", " ".join(nets) + " " + words[-1], lines[last])
    sources = ["", "* BLOCK SUPPLIES"] + [f"{net} {net} 0 {{vdd}}" for net in nets]
    return "\n".join(lines + sources) + "\n"


def block_power(waves, nets, vdd, start, stop):
    """{net: power in W} from each block supply's source current averaged over [start, stop]."""
    return {net: -vdd * waves.average(f"i:{net}", start, stop) for net in nets}
