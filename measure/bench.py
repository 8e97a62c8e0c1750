import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from measure.waves import WaveError, Waves

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice/bukrin_adc.spice"
FIXTURE = ROOT / "benches/converter_fixture.spice"
EDGE = 1e-9
LEAD = 20e-9                  # hold phase before the first track, so the bootstrap capacitors charge


@dataclass(frozen=True)
class Timing:
    """START's period and high time; the input steps as each track phase starts."""

    period: float
    track: float

    def __post_init__(self):
        if not 2 * EDGE < self.track < self.period - 2 * EDGE:
            raise ValueError(f"a {self.track * 1e9:g} ns track phase does not fit a {self.period * 1e9:g} ns period")

    @property
    def sample(self):
        return LEAD + self.track     # first sample edge


FULL_RATE = Timing(250e-9, 60e-9)      # 4.0 MS/s
RANGE_RATE = Timing(500e-9, 250e-9)    # 64-channel range, 2.0 MS/s with the longest track phase
PERIOD = FULL_RATE.period
TRACK = FULL_RATE.track
SAMPLE = FULL_RATE.sample


PROBES = {"ready": "xdut.ready", "outp": "xdut.outp", "outn": "xdut.outn", "clkc": "xdut.clkc",
          "topp": "xdut.topp", "topn": "xdut.topn"}


class BenchError(Exception):
    pass


def probe_list(signals):
    """Save names for signals, with the converter's inner nets reached through the fixture."""
    names = []
    for signal in signals:
        inner = signal[2:-1]
        if signal.startswith("v(") and inner in PROBES:
            names.append(f"v({PROBES[inner]})")
        else:
            names.append(signal)
    return names


def rename(waves):
    for short, inner in PROBES.items():
        if inner in waves.signals:
            waves.signals[short] = waves.signals.pop(inner)
    return waves


@dataclass
class Environment:
    corner: str
    vdd: float
    vref: float
    vcm: float
    header: str
    netlist: str
    directory: Path

    @classmethod
    def from_env(cls, environ=None):
        environ = os.environ if environ is None else environ
        try:
            return cls(
                corner=environ["SIGNOFF_CORNER"],
                vdd=float(environ["SIGNOFF_VDD"]),
                vref=float(environ["SIGNOFF_VREF"]),
                vcm=float(environ["SIGNOFF_VCM"]),
                header=environ["SIGNOFF_HEADER"],
                netlist=environ["SIGNOFF_NETLIST"],
                directory=Path(environ["SIGNOFF_DIR"]),
            )
        except KeyError as error:
            raise BenchError(f"missing environment variable {error.args[0]}") from None
        except ValueError as error:
            raise BenchError(f"unreadable corner value: {error}") from None

    @property
    def lsb(self):
        return 2.0 * self.vref / 1024


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.9f}" for time, value in points) + ")"


def input_points(levels, vcm, sign, timing=FULL_RATE):
    """Side voltages for one differential level a period, each applied as its track phase starts."""
    points = [(0.0, vcm + sign * levels[0] / 2)]
    for index, level in enumerate(levels[1:], start=1):
        start = LEAD + index * timing.period
        points.append((start, vcm + sign * levels[index - 1] / 2))
        points.append((start + EDGE, vcm + sign * level / 2))
    return points


def primed_parts(levels, count):
    """Splits a sequence of levels into count runs of nearly equal length.

    Every run after the first starts with the level before its own first one, whose conversion
    is dropped, so each counted conversion follows the same step as in one long run. Returns
    (run_levels, primed) pairs.
    """
    if not levels or not 1 <= count <= len(levels):
        raise ValueError(f"cannot split {len(levels)} levels into {count} runs")
    bounds = [round(index * len(levels) / count) for index in range(count + 1)]
    parts = []
    for start, end in zip(bounds, bounds[1:]):
        primed = start > 0
        parts.append(((levels[start - 1:end] if primed else levels[start:end]), primed))
    return parts


def converter_deck(env, title, levels, stop, signals, data_file, test_code=None, step=1e-9, longest=2e-9,
                   timing=FULL_RATE, top=TOP, fixture=FIXTURE):
    code = 0 if test_code is None else test_code
    params = " ".join(f"tc{bit}={(code >> bit) & 1}" for bit in range(10))
    save = " ".join(signals)
    lines = [
        f"* {title} at {env.corner}",
        f".include {env.header}",
        f".include {env.netlist}",
        f".include {top}",
        f".include {ROOT / 'build/logic/sar_logic.spice'}",
        f".include {fixture}",
        f".param test_en={0 if test_code is None else 1} test_en_end=1 {params}",
        f"vinp vinp_src 0 {pwl(input_points(levels, env.vcm, +1, timing))}",
        f"vinn vinn_src 0 {pwl(input_points(levels, env.vcm, -1, timing))}",
        f"vstart start_src 0 pulse(0 {{vdd}} {LEAD:g} {EDGE:g} {EDGE:g} {timing.track - EDGE:g} {timing.period:g})",
        "vrst_n rst_n_src 0 pwl(0 0 30n 0 31n {vdd})",
        f".save {save}",
        ".option klu trtol=1 bypass=1",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:g} {stop:g} 0 {longest:g}",
        f"wrdata {data_file} {save}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(deck_text, name, directory):
    """Runs one deck in batch mode and returns its CPU seconds; any error stops the bench.

    The CPU time is that of this ngspice process alone, so runs may go on in parallel threads.
    """
    directory.mkdir(parents=True, exist_ok=True)
    deck = directory / f"{name}.sp"
    log = directory / f"{name}.log"
    deck.write_text(deck_text)
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=directory,
                                   stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text()
    if process.returncode != 0:
        raise BenchError(f"ngspice exited with {process.returncode}; see {log}")
    errors = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if errors:
        raise BenchError(f"ngspice reported: {errors[0].strip()}; see {log}")
    return usage.ru_utime + usage.ru_stime


def simulate(env, name, levels, stop, signals, test_code=None, folder=None, timing=FULL_RATE, top=TOP,
             fixture=FIXTURE):
    directory = env.directory if folder is None else env.directory / folder
    data = f"{name}.txt"
    deck = converter_deck(env, name, levels, stop, probe_list(signals), data, test_code, timing=timing,
                          top=top, fixture=fixture)
    cpu = run_ngspice(deck, name, directory)
    return rename(Waves.read(directory / data)), cpu


def run_bench(main, name):
    """Runs a bench's main; a failed measurement exits non-zero with one line on stderr."""
    try:
        main()
    except (BenchError, WaveError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
