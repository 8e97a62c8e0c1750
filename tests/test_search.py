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
