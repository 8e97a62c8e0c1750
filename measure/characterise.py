import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from measure.bench import ROOT, BenchError, run_ngspice
from measure.supplies import anchored_includes

WORKERS = 3
LEVELS = [str(index) for index in range(6)]
BITS = [str(index) for index in range(9)]
OVERDRIVES = ["1mv", "10mv", "100mv"]


@dataclass(frozen=True)
class Deck:
    name: str
    figures: tuple
    mismatch: bool
    path: str = None

    @property
    def source(self):
        return self.path or f"benches/blocks/{self.name}.sp"


# DECKS
# Longest first, so that the short ones fill in behind them. The offset and noise runs are the
# signoff benches' own decks.
DECKS = [
    Deck("offset", ("offset_signed_mv", "offset_bracket_mv", "offset_mv"), True, "benches/offset.sp"),
    Deck("timing", tuple(f"{figure}_{overdrive}_ns" for overdrive in OVERDRIVES
                         for figure in ("decision", "clkc_fall", "ready_high", "settle_delay")), False),
    Deck("noise", ("pair_vds_mv", "density_nv", "tint_ns", "vn_mv"), False, "benches/noise.sp"),
    Deck("weights", tuple([f"step_{side}_{bit}_lsb" for side in "pn" for bit in BITS]
                          + ["switch_offset_mv", "top_cap_ff"]), True),
    Deck("switch", tuple(f"{figure}_{level}_{unit}" for level in LEVELS
                         for figure, unit in (("level", "v"), ("ron", "ohm"), ("hold_delay", "ns"))), False,
         "benches/switch.sp"),
]

KEYS = ([f"ron_ohm_{level}" for level in LEVELS] + ["hold_delay_s", "top_cap_f"]
        + [f"weight_{side}_{bit}" for side in "pn" for bit in BITS]
        + ["switch_offset_v", "comparator_offset_v", "comparator_noise_v"]
        + [f"decision_s_{overdrive}" for overdrive in OVERDRIVES]
        + ["clkc_fall_s", "ready_high_s", "settle_delay_s"])


@dataclass
class Measured:
    parameters: dict
    figures: dict
    cpu: dict


def deck_text(env, deck, mismatch_seed=None):
    """The deck's template with the models and the corner's cells, kit cells among them, after its title."""
    title, _, body = (ROOT / deck.source).read_text().replace("$ROOT", str(ROOT)).partition("\n")
    drawn = deck.mismatch and mismatch_seed is not None
    lines = [f"{title} at {env.corner}" + (f", mismatch seed {mismatch_seed}" if drawn else ""),
             f".include {env.header}", f".include {env.netlist}"]
    text = "\n".join(lines) + "\n" + body
    return mismatch_deck(text, env.header, mismatch_seed) if drawn else text


def mismatch_deck(text, header, seed):
    """The deck with the mismatch draw of seed, as signoff draws its sample of that number.

    ngspice keeps the first seed option of a deck and only warns about the others, so this one
    goes before the header's include. A later .param does replace the header's switch.
    """
    include = f".include {header}"
    lines = text.split("\n")
    if lines.count(include) != 1:
        raise BenchError(f"the deck includes {header} {lines.count(include)} times, not once")
    at = lines.index(include)
    return "\n".join(lines[:at] + [f".option seed={seed}", include, ".param MC_MM_SWITCH=1"] + lines[at + 1:])


# CONVERTER ORDER
# ngspice draws each device's mismatch from one stream, in the order in which it expands the
# instances, so a block gets the converter's draw of a seed only where it is expanded after the
# same devices as in the converter.
FIXTURE = ROOT / "benches" / "converter_fixture.spice"
CONVERTER = ROOT / "spice" / "bukrin_adc.spice"


def instance_lines(text):
    """Each subcircuit instance as (first line, last line, name, cell, pin count), continuation
    lines joined and comments left out."""
    lines = text.split("\n")
    found = []
    for index, line in enumerate(lines):
        if not line.lower().startswith("x"):
            continue
        last = index
        while last + 1 < len(lines) and lines[last + 1].startswith("+"):
            last += 1
        words = " ".join([line] + [more[1:] for more in lines[index + 1:last + 1]]).split()
        positional = [word for word in words[1:] if "=" not in word]
        if not positional:
            raise BenchError(f"instance without a cell: {line.strip()!r}")
        found.append((index, last, words[0].lower(), positional[-1], len(positional) - 1))
    return found


def converter_ahead(block_instance, fixture=None, converter=None):
    """(cell, pin count) of every instance that the converter deck expands before one of the
    converter's own, the fixture's ahead of xdut and then the converter's ahead of the block."""
    fixture = instance_lines((fixture or FIXTURE.read_text()))
    inner = instance_lines((converter or CONVERTER.read_text()))
    fixture_names = [entry[2] for entry in fixture]
    inner_names = [entry[2] for entry in inner]
    if "xdut" not in fixture_names or block_instance not in inner_names:
        raise BenchError(f"the converter has no xdut or no {block_instance}")
    ahead = fixture[:fixture_names.index("xdut")] + inner[:inner_names.index(block_instance)]
    return [(cell, pins) for _, _, _, cell, pins in ahead]


def converter_includes(converter=None, folder=None):
    """The .include lines of the converter's top level, each anchored to the top level's folder,
    so that the idle copies of its blocks find the subcircuits it defines beside itself."""
    text = anchored_includes(converter or CONVERTER.read_text(), folder or CONVERTER.parent)
    return [line for line in text.split("\n") if line.lower().startswith(".include")]


def converter_order(text, dut_instance, ahead):
    """The deck with its own instances ahead of dut_instance moved behind the circuit, and idle
    copies of ahead, every pin grounded, in their place."""
    lines = text.split("\n")
    entries = instance_lines(text)
    names = [entry[2] for entry in entries]
    if names.count(dut_instance) != 1:
        raise BenchError(f"the deck has {names.count(dut_instance)} instances {dut_instance}, not one")
    start = entries[names.index(dut_instance)][0]
    moved = set()
    for first, last, _, _, _ in entries:
        if first < start:
            moved.update(range(first, last + 1))
    ends = [index for index, line in enumerate(lines) if line.strip().lower() in (".control", ".end")]
    if not ends or ends[0] < start:
        raise BenchError("the deck has no .control or .end after its circuit")
    dummies = [f"xahead{index} {' '.join(['0'] * pins)} {cell}" for index, (cell, pins) in enumerate(ahead)]
    kept = [line for index, line in enumerate(lines[:ends[0]]) if index not in moved and index < start]
    body = lines[start:ends[0]]
    behind = [lines[index] for index in sorted(moved)]
    return "\n".join(kept + dummies + body + behind + lines[ends[0]:])


def parse_figures(text, names, source):
    """{name: value} of the lines 'name = number'; each name once, finite, on a line of its own."""
    figures = {}
    for name in names:
        lines = [line.strip() for line in text.splitlines()
                 if re.match(rf"\s*{re.escape(name)}\b", line, re.IGNORECASE)]
        if not lines:
            raise BenchError(f"{source}: no figure {name}")
        if len(lines) > 1:
            raise BenchError(f"{source}: figure {name} printed {len(lines)} times")
        match = re.fullmatch(rf"{re.escape(name)}\s*=\s*(\S+)", lines[0], re.IGNORECASE)
        try:
            value = float(match[1]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BenchError(f"{source}: unreadable figure {name}: {lines[0]!r}")
        figures[name] = value
    return figures


def parameters(figures):
    """The model's parameters in SI units from the decks' figures."""
    timing, weights, offset = figures["timing"], figures["weights"], figures["offset"]
    switch, noise = figures["switch"], figures["noise"]
    result = {f"ron_ohm_{level}": switch[f"ron_{level}_ohm"] for level in LEVELS}
    # The flow's constraints take the HOLD delay as a lower bound, so the earliest counts.
    result["hold_delay_s"] = min(switch[f"hold_delay_{level}_ns"] for level in LEVELS) * 1e-9
    result["top_cap_f"] = weights["top_cap_ff"] * 1e-15
    for side in "pn":
        for bit in BITS:
            result[f"weight_{side}_{bit}"] = weights[f"step_{side}_{bit}_lsb"]
    result["switch_offset_v"] = weights["switch_offset_mv"] * 1e-3
    result["comparator_offset_v"] = offset["offset_signed_mv"] * 1e-3
    result["comparator_noise_v"] = noise["vn_mv"] * 1e-3
    for overdrive in OVERDRIVES:
        result[f"decision_s_{overdrive}"] = timing[f"decision_{overdrive}_ns"] * 1e-9
    result["clkc_fall_s"] = timing["clkc_fall_1mv_ns"] * 1e-9
    result["ready_high_s"] = timing["ready_high_1mv_ns"] * 1e-9
    result["settle_delay_s"] = timing["settle_delay_1mv_ns"] * 1e-9
    check_parameters(result)
    return result


def check_parameters(result):
    if sorted(result) != sorted(KEYS):
        raise BenchError(f"parameter set differs from the model's: {sorted(set(result) ^ set(KEYS))}")
    for key, value in result.items():
        if not isinstance(value, float) or not math.isfinite(value):
            raise BenchError(f"parameter {key} is not a finite number: {value!r}")
        if value <= 0 and key not in ("switch_offset_v", "comparator_offset_v"):
            raise BenchError(f"parameter {key} is not positive: {value!r}")


def run_deck(env, folder, deck, mismatch_seed):
    directory = Path(folder) / deck.name
    cpu = run_ngspice(deck_text(env, deck, mismatch_seed), deck.name, directory)
    text = (directory / f"{deck.name}.log").read_text()
    return parse_figures(text, deck.figures, f"deck {deck.name}"), cpu


def measure_in_converter_order(env, folder, mismatch_seed):
    """Figures of the mismatch decks with the converter's draw of mismatch_seed: the offset deck's
    comparator and the weights deck's switches, DACs and comparator each expanded after the
    devices that the converter deck expands ahead of them."""
    places = {"offset": ("xdut", "xcomparator"), "weights": ("xswitch_p", "xswitch_p")}
    figures = {}
    cpu = {}
    for deck in DECKS:
        if deck.name not in places:
            continue
        dut_instance, block_instance = places[deck.name]
        text = converter_order(deck_text(env, deck, mismatch_seed), dut_instance, converter_ahead(block_instance))
        title, _, body = text.partition("\n")
        text = "\n".join([title] + converter_includes() + [body])
        directory = Path(folder) / deck.name
        cpu[deck.name] = run_ngspice(text, deck.name, directory)
        figures[deck.name] = parse_figures((directory / f"{deck.name}.log").read_text(), deck.figures,
                                           f"deck {deck.name} in converter order")
    return figures, cpu


def measure_blocks(env, folder, mismatch_seed=None):
    """Runs every block deck, at most WORKERS at once, and returns parameters, figures and CPU seconds."""
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        futures = {deck.name: pool.submit(run_deck, env, folder, deck, mismatch_seed) for deck in DECKS}
        results = {name: future.result() for name, future in futures.items()}
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    figures = {name: result[0] for name, result in results.items()}
    cpu = {name: result[1] for name, result in results.items()}
    return Measured(parameters(figures), figures, cpu)


def characterise(env, folder, mismatch_seed=None):
    return measure_blocks(env, folder, mismatch_seed).parameters
