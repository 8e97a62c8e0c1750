import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.bench import LEAD, PERIOD, ROOT, TRACK, BenchError
from measure.search import bisect_transition

BITS = 10
KEYS = (
    [f"ron_ohm_{index}" for index in range(6)]
    + ["hold_delay_s", "top_cap_f"]
    + [f"weight_p_{bit}" for bit in range(BITS - 1)]
    + [f"weight_n_{bit}" for bit in range(BITS - 1)]
    + ["switch_offset_v", "comparator_offset_v", "comparator_noise_v",
       "decision_s_1mv", "decision_s_10mv", "decision_s_100mv",
       "clkc_fall_s", "ready_high_s", "settle_delay_s"]
)
SOURCES = [ROOT / "model/drive_tb.sv", ROOT / "model/bukrin_adc.sv", ROOT / "rtl/sar_logic.sv"]
PROGRAM = "bukrin_model.vvp"
SHORTEST_RECORD = 64


class ModelError(BenchError):
    pass


@dataclass(frozen=True)
class Result:
    done: float
    code: int
    test_out: int


@dataclass(frozen=True)
class Conditions:
    vdd: float
    vref: float
    vcm: float
    temperature_c: float

    @classmethod
    def from_environment(cls, env, environ=None):
        """The corner of a command bench, its temperature from SIGNOFF_TEMP."""
        environ = os.environ if environ is None else environ
        try:
            temperature = float(environ["SIGNOFF_TEMP"])
        except KeyError:
            raise ModelError("SIGNOFF_TEMP is not set") from None
        except ValueError:
            raise ModelError(f"unreadable SIGNOFF_TEMP: {environ['SIGNOFF_TEMP']!r}") from None
        return cls(env.vdd, env.vref, env.vcm, temperature)


TYPICAL = Conditions(vdd=1.8, vref=1.0, vcm=0.9, temperature_c=27.0)


@dataclass(frozen=True)
class Clock:
    period: float
    track: float

    def __post_init__(self):
        if not (math.isfinite(self.period) and math.isfinite(self.track)) or not 1e-9 < self.track < self.period:
            raise ModelError(f"a track of {self.track} s in a period of {self.period} s")


FULL_RATE = Clock(PERIOD, TRACK)


def plusargs(params):
    """One +bukrin_KEY=VALUE for every key of the parameter set; a missing, unknown or
    non-finite value fails."""
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    unknown = sorted(set(params) - set(KEYS))
    if unknown:
        raise ModelError(f"unknown parameters: {', '.join(unknown)}")
    arguments = []
    for key in KEYS:
        try:
            value = float(params[key])
        except (TypeError, ValueError):
            raise ModelError(f"parameter {key} is not a number: {params[key]!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"parameter {key} is {value}")
        arguments.append(f"+bukrin_{key}={value:.12g}")
    return arguments


def compile_model(folder):
    """Compiles the model and its driver into folder once, again only when a source is newer."""
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / PROGRAM
    if program.exists() and all(program.stat().st_mtime >= source.stat().st_mtime for source in SOURCES):
        return program
    try:
        result = subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(source) for source in SOURCES],
                                capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"cannot run iverilog: {error}") from None
    (folder / "compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"iverilog exited with {result.returncode}; see {folder / 'compile.log'}")
    return program


def read_results(text, count, clock=FULL_RATE):
    """DONE time, code and TEST_OUT of each conversion from the driver's lines
    'TIME_NS CODE TEST_OUT', one for every DONE rise. A conversion without one stays None."""
    results = [None] * count
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        try:
            if len(fields) != 3:
                raise ValueError
            when = float(fields[0]) * 1e-9
            code = int(fields[1])
            test_out = int(fields[2])
        except ValueError:
            raise ModelError(f"unreadable result line {number}: {line.strip()!r}") from None
        if not 0 <= code < 1 << BITS or test_out not in (0, 1):
            raise ModelError(f"result line {number} is out of range: {line.strip()!r}")
        index = math.floor((when - LEAD) / clock.period)
        into = when - LEAD - index * clock.period
        if not 0 <= index < count or into <= clock.track:
            raise ModelError(f"DONE rose outside a hold phase at {when * 1e9:.3f} ns")
        if results[index] is not None:
            raise ModelError(f"DONE rose twice in conversion {index}")
        results[index] = Result(when, code, test_out)
    return results


def read_decisions(text, count, clock=FULL_RATE):
    """First decision of each conversion (1 where OUTP fired) from the driver's lines
    'TIME_NS DECISION'. A conversion without one stays None."""
    decisions = [None] * count
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            when = float(fields[0]) * 1e-9
            decision = int(fields[1])
        except ValueError:
            raise ModelError(f"unreadable decision line {number}: {line.strip()!r}") from None
        if decision not in (0, 1):
            raise ModelError(f"decision line {number} is out of range: {line.strip()!r}")
        index = math.floor((when - LEAD) / clock.period)
        into = when - LEAD - index * clock.period
        if not 0 <= index < count or into <= clock.track:
            raise ModelError(f"a decision outside a hold phase at {when * 1e9:.3f} ns")
        if decisions[index] is not None:
            raise ModelError(f"two first decisions in conversion {index}")
        decisions[index] = decision
    return decisions


def run(params, folder, name, count, seed, conditions, source, clock=FULL_RATE, noise=True, decisions=False):
    """One model run of count periods; source is the driver's plusargs for the input. Without
    noise the model draws neither kT/C nor comparator noise. With decisions it returns the first
    decisions as well as the results."""
    program = compile_model(folder)
    codes_file = f"{name}_codes.txt"
    decisions_file = f"{name}_decisions.txt"
    (folder / codes_file).unlink(missing_ok=True)
    (folder / decisions_file).unlink(missing_ok=True)
    arguments = ["vvp", "-n", str(program), *plusargs(params),
                 f"+bukrin_seed={int(seed)}", f"+bukrin_temp_c={conditions.temperature_c:.12g}",
                 f"+bukrin_noise={int(bool(noise))}",
                 f"+drive_count={count}", f"+drive_codes={codes_file}",
                 f"+drive_period_ns={clock.period * 1e9:.12g}", f"+drive_track_ns={clock.track * 1e9:.12g}",
                 f"+drive_vref={conditions.vref:.12g}", f"+drive_vcm={conditions.vcm:.12g}",
                 f"+drive_vdd={conditions.vdd:.12g}", *source]
    if decisions:
        arguments.append(f"+drive_decisions={decisions_file}")
    try:
        result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"cannot run vvp: {error}") from None
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^(FATAL|ERROR)", result.stdout + result.stderr, re.MULTILINE):
        raise ModelError(f"the model run failed (exit {result.returncode}); see {log}")
    try:
        text = (folder / codes_file).read_text()
        decided = (folder / decisions_file).read_text() if decisions else None
    except OSError as error:
        raise ModelError(f"no results from the model: {error}") from None
    results = read_results(text, count, clock)
    if decisions:
        return results, read_decisions(decided, count, clock)
    return results


def level_source(folder, name, levels):
    if not levels:
        raise ModelError("no levels to convert")
    levels_file = f"{name}_levels.txt"
    (folder / levels_file).write_text("".join(f"{float(level):.12g}\n" for level in levels))
    return [f"+drive_levels={levels_file}"]


def convert(params, levels, folder, seed, conditions=TYPICAL, noise=True):
    """One code for each differential input level, None where DONE did not rise, with the
    timing of the transistor benches: each level applied as its track phase starts."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = level_source(folder, "convert", levels)
    results = run(params, folder, "convert", len(levels), seed, conditions, source, noise=noise)
    return [None if result is None else result.code for result in results]


def first_decision(params, level, folder, seed, conditions=TYPICAL, noise=True):
    """The first decision of one conversion of level, 1 where OUTP fired; a conversion that
    makes none fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = level_source(folder, "decide", [level])
    _, decisions = run(params, folder, "decide", 1, seed, conditions, source, noise=noise, decisions=True)
    if decisions[0] is None:
        raise ModelError(f"no first decision at {level * 1e3:.4f} mV")
    return decisions[0]


def hold_decisions(params, levels, test_code, folder, seed, conditions=TYPICAL):
    """TEST_OUT of a DAC-hold conversion at each level, None where DONE did not rise."""
    if not 0 <= test_code < 1 << BITS:
        raise ModelError(f"test code {test_code} is out of range")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = level_source(folder, "hold", levels) + [f"+drive_test_code={test_code}"]
    results = run(params, folder, "hold", len(levels), seed, conditions, source)
    return [None if result is None else result.test_out for result in results]


def mid_scale_transition(params, low, high, resolution, folder, seed, conditions=TYPICAL):
    """The noiseless model's mid-scale transition, the middle of the bracket that the bisection
    of first decisions leaves, as the accuracy bench finds the transistors'."""
    folder = Path(folder)

    def decide(level, index):
        return first_decision(params, level, folder, seed, conditions, noise=False)

    low_end, high_end = bisect_transition(decide, low, high, resolution)
    return (low_end + high_end) / 2


def sine_frequency(cycles, points, clock=FULL_RATE):
    if cycles < 1 or 2 * cycles >= points or math.gcd(cycles, points) != 1:
        raise ModelError(f"{cycles} cycles in {points} samples is not a coherent record")
    return cycles / (points * clock.period)


def sine_codes(params, folder, seed, cycles=1947, points=4096, amplitude_dbfs=-1.0, conditions=TYPICAL,
               clock=FULL_RATE):
    """Codes of a coherent sine, continuous in time, one for each of points conversions."""
    folder = Path(folder)
    frequency = sine_frequency(cycles, points, clock)
    amplitude = conditions.vref * 10 ** (amplitude_dbfs / 20)
    source = [f"+drive_sine_amplitude={amplitude:.12g}", f"+drive_sine_hz={frequency:.12g}"]
    results = run(params, folder, "sine", points, seed, conditions, source, clock=clock)
    return [None if result is None else result.code for result in results]


def sndr_db(codes, cycles=None):
    """Signal bin power over that of all other bins but DC, from a coherent record without a
    window. With cycles given, the largest bin must be the signal's."""
    if len(codes) < SHORTEST_RECORD:
        raise ValueError(f"a record of {len(codes)} codes is too short")
    for index, code in enumerate(codes):
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < 1 << BITS:
            raise ValueError(f"code {index} is not a code: {code!r}")
    samples = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(samples)) ** 2
    # A one-sided spectrum: every bin but DC and, for an even length, the last stands for two.
    weight = np.full(power.shape, 2.0)
    weight[0] = 1.0
    if len(samples) % 2 == 0:
        weight[-1] = 1.0
    power = power * weight
    power[0] = 0.0
    signal_bin = int(np.argmax(power))
    if cycles is not None and signal_bin != cycles:
        raise ValueError(f"the largest bin is {signal_bin}, not the signal's bin {cycles}")
    signal = power[signal_bin]
    rest = power.sum() - signal
    if not signal > 0 or not rest > 0:
        raise ValueError("the record has no signal or no noise to compare")
    return 10 * math.log10(signal / rest)


def enob(sndr):
    return (sndr - 1.76) / 6.02
