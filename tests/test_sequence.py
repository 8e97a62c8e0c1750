import pytest

from measure import sequence
from measure.bench import FULL_RATE, LEAD, RANGE_RATE, BenchError
from measure.conversions import Conversion
from measure.waves import Waves

VDD = 1.8
NS = 1e-9
STEP = 0.1 * NS


def digital(edges, time):
    values, level, pending = [], 0.0, sorted(edges)
    for when in time:
        while pending and when >= pending[0]:
            level = VDD - level
            pending.pop(0)
        values.append(level)
    return values


def run_waves(codes, timing, supply_first=-10e-6, supply_after=-30e-6, reference=-5e-6):
    """START, the comparator, DONE and CODE for one conversion a period, and the supply currents."""
    stop = LEAD + len(codes) * timing.period
    time = [index * STEP for index in range(int(round(stop / STEP)) + 1)]
    edges = {name: [] for name in ["start", "ready", "outp", "outn", "done"] + [f"code{bit}" for bit in range(10)]}
    held = 0
    for index, code in enumerate(codes):
        track = LEAD + index * timing.period
        sample = track + timing.track
        edges["start"] += [track, sample]
        for position in range(10):
            decide = sample + 5 * NS + position * 10 * NS
            side = "outp" if (code >> (9 - position)) & 1 else "outn"
            edges[side] += [decide, decide + 1 * NS]
            edges["ready"] += [decide + 0.1 * NS, decide + 1.1 * NS]
        done = sample + 110 * NS
        for bit in range(10):
            if ((code ^ held) >> bit) & 1:
                edges[f"code{bit}"].append(done - 1 * NS)
        held = code
        edges["done"] += [done, track + timing.period]
    signals = {name: digital(times, time) for name, times in edges.items()}
    signals["i:vdd"] = [supply_first if when < LEAD + timing.period else supply_after for when in time]
    signals["i:vrefp_source"] = [reference] * len(time)
    return Waves(time, signals)


def fake_simulate(codes, calls):
    def simulate(env, name, levels, stop, signals, folder=None, timing=FULL_RATE):
        calls.append((name, levels, stop, timing))
        return run_waves(codes, timing), 12.5
    return simulate


class Env:
    vdd = VDD
    vref = 1.0
    lsb = 2.0 / 1024


def test_primed_part_drops_its_first_conversion_and_its_period(monkeypatch):
    calls = []
    monkeypatch.setattr(sequence, "simulate", fake_simulate([50, 973, 51], calls))
    part = sequence.convert(Env, "part1", [-0.9, 0.9, -0.9], True, ["v(start)"], RANGE_RATE)
    assert [record.code for record in part.records] == [973, 51]
    assert all(record.complete for record in part.records)
    assert part.periods == 2
    assert part.cpu == 12.5
    [(name, levels, stop, timing)] = calls
    assert timing == RANGE_RATE
    assert stop == pytest.approx(LEAD + 3 * 500 * NS)
    # 30 uA from VDD and 5 uA from the reference after the first period, not the first period's 10 uA
    assert part.power == pytest.approx(1.8 * 30e-6 + 5e-6, rel=1e-3)
    assert part.margins == []


def test_unprimed_part_keeps_every_conversion(monkeypatch):
    monkeypatch.setattr(sequence, "simulate", fake_simulate([973, 51], []))
    part = sequence.convert(Env, "part0", [0.9, -0.9], False, ["v(start)"], FULL_RATE)
    assert [record.code for record in part.records] == [973, 51]
    assert part.periods == 1


def test_missing_sample_edge_fails(monkeypatch):
    monkeypatch.setattr(sequence, "simulate", fake_simulate([973, 51], []))
    with pytest.raises(BenchError):
        sequence.convert(Env, "part0", [0.9, -0.9, 0.9], False, ["v(start)"], FULL_RATE)


def test_alternating_levels():
    assert sequence.alternating(0.9, 4) == [0.9, -0.9, 0.9, -0.9]


def record(code, complete=True):
    conversion = Conversion(track_start=0.0, sample=1.0, end=2.0, code=code)
    if complete:
        conversion.done = 1.5
        conversion.decisions = [(code >> (9 - bit)) & 1 for bit in range(10)]
    return conversion


def test_spread_and_gain_known_answer():
    levels = sequence.alternating(0.9, 6)
    records = [record(code) for code in (973, 51, 974, 51, 973, 49)]
    spread, gain = sequence.spread_and_gain(levels, records, 2.0 / 1024)
    assert spread == 2
    assert gain == pytest.approx(100 * (922 / (1.8 / (2.0 / 1024)) - 1))


def test_spread_and_gain_in_either_order():
    levels = sequence.alternating(0.9, 4)
    forward = sequence.spread_and_gain(levels, [record(code) for code in (973, 51, 973, 51)], 2.0 / 1024)
    backward = sequence.spread_and_gain([-level for level in levels],
                                        [record(code) for code in (51, 973, 51, 973)], 2.0 / 1024)
    assert forward == backward
    assert forward[1] > 0
    swapped = sequence.spread_and_gain(levels, [record(code) for code in (51, 973, 51, 973)], 2.0 / 1024)
    assert swapped[1] < -100


def test_spread_skips_incomplete_conversions():
    levels = sequence.alternating(0.9, 4)
    records = [record(973), record(51), record(400, complete=False), record(51)]
    assert sequence.spread_and_gain(levels, records, 2.0 / 1024)[0] == 0


def test_spread_needs_matching_alternating_input():
    with pytest.raises(BenchError):
        sequence.spread_and_gain([0.9, -0.9], [record(973)], 2.0 / 1024)
    with pytest.raises(ValueError):
        sequence.spread_and_gain([0.9, 0.5], [record(973), record(700)], 2.0 / 1024)
    with pytest.raises(ValueError):
        sequence.spread_and_gain([0.9, -0.9], [record(973), record(51, complete=False)], 2.0 / 1024)


def part(power, periods):
    return sequence.Part([], power, periods, [], 0.0)


def test_mean_power_weights_each_part_by_its_periods_in_either_order():
    assert sequence.mean_power([part(10.0, 3), part(20.0, 1)]) == pytest.approx(12.5)
    assert sequence.mean_power([part(20.0, 1), part(10.0, 3)]) == pytest.approx(12.5)


def test_mean_power_needs_a_whole_period():
    with pytest.raises(BenchError):
        sequence.mean_power([part(10.0, 0)])
