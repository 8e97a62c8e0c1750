from dataclasses import dataclass

from measure import conversions
from measure.bench import FULL_RATE, LEAD, BenchError, simulate


@dataclass
class Part:
    records: list
    power: float
    periods: int
    margins: list
    cpu: float


def alternating(level, count):
    return [level if index % 2 == 0 else -level for index in range(count)]


def run_records(env, name, run_levels, primed, signals, timing=FULL_RATE):
    """Converts run_levels in one run, as primed_parts gives them, and returns (waves, records,
    stop, cpu). A primed run's first conversion only sets the state that the first counted one
    starts from, so it is dropped."""
    stop = LEAD + len(run_levels) * timing.period
    waves, cpu = simulate(env, name, run_levels, stop, signals, folder=name, timing=timing)
    records = conversions.split(waves, env.vdd)
    if len(records) != len(run_levels):
        raise BenchError(f"{name}: {len(records)} sample edges, expected {len(run_levels)}")
    return waves, (records[1:] if primed else records), stop, cpu


def convert(env, name, run_levels, primed, signals, timing=FULL_RATE):
    """As run_records, with power over whole periods after the first one and the DAC margins,
    which are read only where the top plates and CLKC are saved."""
    waves, records, stop, cpu = run_records(env, name, run_levels, primed, signals, timing)
    power = conversions.power(waves, env.vdd, env.vref, LEAD + timing.period, stop)
    margins = []
    if {"topp", "topn", "clkc"} <= set(waves.signals):
        margins = [conversions.dac_margin(waves, record, env.lsb / 4) for record in records if record.complete]
    return Part(records, power, len(run_levels) - 1, [margin for margin in margins if margin is not None], cpu)


def mean_power(parts):
    periods = sum(part.periods for part in parts)
    if periods < 1:
        raise BenchError("no whole period to take power from")
    return sum(part.power * part.periods for part in parts) / periods


def spread_and_gain(levels, records, lsb):
    """Spread and gain error of an alternating sequence, from its complete conversions."""
    if len(levels) != len(records):
        raise BenchError(f"{len(records)} conversions for {len(levels)} levels")
    high_level, low_level = max(levels), min(levels)
    if not high_level > 0 > low_level or set(levels) != {high_level, low_level}:
        raise ValueError("the sequence must alternate between one positive and one negative level")
    high = [record.code for level, record in zip(levels, records) if record.complete and level > 0]
    low = [record.code for level, record in zip(levels, records) if record.complete and level < 0]
    return conversions.spread_and_gain(high, low, high_level, low_level, lsb)
