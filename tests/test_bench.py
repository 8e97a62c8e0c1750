from pathlib import Path

import pytest

from measure import bench
from measure.bench import FULL_RATE, RANGE_RATE, Environment, Timing, converter_deck, input_points, probe_list
from measure.conversions import CODE_SIGNALS

CASES = Path(__file__).resolve().parent / "cases"
ENV = Environment("tt", 1.8, 1.0, 0.9, "/header.spice", "/netlist.spice", Path("/run"))
SIGNALS = ["v(start)", "v(ready)", "v(outp)", "v(outn)", "v(clkc)", "v(done)"] + \
    [f"v({name})" for name in CODE_SIGNALS] + ["v(topp)", "v(topn)", "i(vdd)", "i(vrefp_source)"]


def full_rate_decks():
    levels = [0.9 if index % 2 == 0 else -0.9 for index in range(17)]
    text = converter_deck(ENV, "sequence_b", levels, bench.LEAD + len(levels) * bench.PERIOD,
                          probe_list(SIGNALS), "sequence_b.txt")
    text += converter_deck(ENV, "search03", [-3.1e-3], bench.SAMPLE + 30e-9, probe_list(SIGNALS[:4]), "search03.txt")
    text += converter_deck(ENV, "normal512_low", [0.0011], bench.SAMPLE + 40e-9, probe_list(SIGNALS[:6]), "n.txt",
                           test_code=768)
    return text.replace(str(bench.ROOT), "$ROOT")


def test_full_rate_decks_are_unchanged():
    # The case holds the decks that the converter benches wrote before the timing became a parameter.
    assert full_rate_decks() == (CASES / "converter_decks_full_rate.sp").read_text()


def test_full_rate_defaults():
    assert (bench.PERIOD, bench.TRACK) == (250e-9, 60e-9)
    assert bench.SAMPLE == pytest.approx(80e-9)
    assert RANGE_RATE.sample == pytest.approx(270e-9)


def test_range_deck_runs_start_at_2_msps_with_a_250_ns_track():
    deck = converter_deck(ENV, "part0", [0.9, -0.9], bench.LEAD + 2 * RANGE_RATE.period, ["v(start)"], "p.txt",
                          timing=RANGE_RATE)
    assert "pulse(0 {vdd} 2e-08 1e-09 1e-09 2.49e-07 5e-07)" in deck
    assert "tran 1e-09 1.02e-06 0 2e-09" in deck


def test_range_input_steps_as_each_track_phase_starts():
    points = input_points([0.9, -0.9, 0.9], 0.9, +1, RANGE_RATE)
    assert [round(time * 1e9, 3) for time, _ in points] == [0, 520, 521, 1020, 1021]
    assert [round(value, 6) for _, value in points] == [1.35, 1.35, 0.45, 0.45, 1.35]


def test_other_top_and_fixture_are_included():
    deck = converter_deck(ENV, "split", [0.9], 300e-9, ["v(start)"], "s.txt", top=Path("/a/top.spice"),
                          fixture=Path("/a/fixture.spice"))
    includes = [line for line in deck.splitlines() if line.startswith(".include")]
    assert includes[2] == ".include /a/top.spice"
    assert includes[4] == ".include /a/fixture.spice"


@pytest.mark.parametrize("period, track", [(500e-9, 500e-9), (250e-9, 260e-9), (500e-9, 1e-9), (500e-9, -60e-9)])
def test_track_phase_must_fit_its_period(period, track):
    with pytest.raises(ValueError):
        Timing(period, track)


def test_full_rate_is_the_default_timing():
    assert FULL_RATE == Timing(250e-9, 60e-9)
