import pytest

from measure.bench import BenchError
from measure.search import bisect_transition


def threshold(value):
    calls = []

    def decide(level, index):
        calls.append(level)
        return int(level >= value)
    return decide, calls


def test_bracket_holds_the_transition():
    decide, calls = threshold(0.37)
    low, high = bisect_transition(decide, -1.0, 1.0, 0.01)
    assert low < 0.37 <= high
    assert high - low <= 0.01
    assert len(calls) == 2 + 8


def test_bracket_widens_to_reach_a_transition():
    decide, _ = threshold(-3.0)
    low, high = bisect_transition(decide, -1.0, 1.0, 0.05)
    assert low < -3.0 <= high


def test_unreachable_transition_fails():
    decide, calls = threshold(1e6)
    with pytest.raises(BenchError):
        bisect_transition(decide, -1.0, 1.0, 0.01)
    assert len(calls) <= 8


def test_invalid_decision_fails():
    with pytest.raises(BenchError):
        bisect_transition(lambda level, index: None, -1.0, 1.0, 0.1)


def test_reversed_bracket_fails():
    decide, _ = threshold(0.0)
    with pytest.raises(ValueError):
        bisect_transition(decide, 1.0, -1.0, 0.1)


def test_failed_bench_exits_with_one_line(capsys):
    from measure.bench import run_bench

    def broken():
        raise BenchError("no decision at 0.1 mV")
    with pytest.raises(SystemExit) as stop:
        run_bench(broken, "accuracy")
    assert stop.value.code == 1
    assert capsys.readouterr().err == "accuracy: no decision at 0.1 mV\n"


def test_input_levels_change_as_each_track_phase_starts():
    from measure.bench import input_points
    points = input_points([0.9, -0.9, 0.9], 0.9, +1)
    assert [round(time * 1e9, 3) for time, _ in points] == [0, 270, 271, 520, 521]
    assert [round(value, 6) for _, value in points] == [1.35, 1.35, 0.45, 0.45, 1.35]
    mirrored = input_points([0.9, -0.9, 0.9], 0.9, -1)
    assert [round(value, 6) for _, value in mirrored] == [0.45, 0.45, 1.35, 1.35, 0.45]


def test_primed_parts_cover_every_level_once():
    from measure.bench import primed_parts
    levels = [10, 11, 12, 13, 14, 15, 16]
    parts = primed_parts(levels, 3)
    assert parts == [([10, 11], False), ([11, 12, 13, 14], True), ([14, 15, 16], True)]
    counted = [level for run, primed in parts for level in (run[1:] if primed else run)]
    assert counted == levels


def test_primed_parts_of_one_run_is_the_whole_sequence():
    from measure.bench import primed_parts
    assert primed_parts([3, 1, 2], 1) == [([3, 1, 2], False)]


def test_primed_parts_rejects_impossible_splits():
    from measure.bench import primed_parts
    with pytest.raises(ValueError):
        primed_parts([1, 2], 3)
    with pytest.raises(ValueError):
        primed_parts([], 1)
    with pytest.raises(ValueError):
        primed_parts([1, 2], 0)
