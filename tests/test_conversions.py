import pytest

from measure import conversions
from measure.transfer import endpoint_inl
from measure.waves import WaveError, Waves

VDD = 1.8
NS = 1e-9


def digital(edges, time, start=0.0):
    """A 0/VDD signal with 0.1 ns edges at the given times, sampled on time."""
    values = []
    for when in time:
        level = start
        for edge in edges:
            if when >= edge + 0.1 * NS:
                level = 1.0 - level
            elif when > edge:
                share = (when - edge) / (0.1 * NS)
                level = level + (1.0 - 2 * level) * share
                break
        values.append(level * VDD)
    return values


def conversion_waves(code, sample=60.5 * NS, bit=12 * NS, done_at=None, drop_done=False, stop=250 * NS):
    time = [index * 0.05 * NS for index in range(int(stop / (0.05 * NS)) + 1)]
    ready_edges, outp_edges, outn_edges, clkc_edges = [], [], [], []
    for position in range(10):
        clkc_rise = sample + 3 * NS + position * bit
        decide = clkc_rise + 2 * NS
        clkc_edges += [clkc_rise, decide + 0.2 * NS]
        ready_edges += [decide + 0.1 * NS, decide + 0.6 * NS]
        target = outp_edges if (code >> (9 - position)) & 1 else outn_edges
        target += [decide, decide + 0.5 * NS]
    done_at = done_at if done_at is not None else ready_edges[-1] + 5 * NS
    signals = {
        "start": digital([sample], time, start=1.0),
        "ready": digital(ready_edges, time),
        "outp": digital(outp_edges, time),
        "outn": digital(outn_edges, time),
        "clkc": digital(clkc_edges, time),
        "done": digital([] if drop_done else [done_at], time),
    }
    for bit_index in range(10):
        signals[f"code{bit_index}"] = digital([done_at - 0.3 * NS] if (code >> bit_index) & 1 else [], time)
    return Waves(time, signals)


def test_sample_edge_needs_a_track_phase_before_it():
    waves = conversion_waves(513)
    waves.signals["start"] = digital([10 * NS, 60.5 * NS], waves.time)
    [record] = conversions.split(waves, VDD)
    assert record.track_start == pytest.approx(10.05 * NS)
    waves.signals["start"] = digital([60.5 * NS], waves.time)
    assert conversions.split(waves, VDD) == []


def test_start_high_at_time_zero_opens_a_track_phase():
    [record] = conversions.split(conversion_waves(513), VDD)
    assert record.track_start == 0.0
    assert record.code == 513


def test_odd_code_is_read_and_decided():
    waves = conversion_waves(513)
    waves.signals["start"] = digital([1 * NS, 60.5 * NS], waves.time)
    [record] = conversions.split(waves, VDD)
    assert record.decisions == [1, 0, 0, 0, 0, 0, 0, 0, 0, 1]
    assert record.decided_code == 513
    assert record.code == 513
    assert record.complete
    assert record.last_decision == pytest.approx(3 * NS + 9 * 12 * NS + 2.1 * NS, abs=0.01 * NS)


def test_missing_done_is_incomplete():
    waves = conversion_waves(700, drop_done=True)
    waves.signals["start"] = digital([1 * NS, 60.5 * NS], waves.time)
    [record] = conversions.split(waves, VDD)
    assert not record.complete
    assert record.code is None


def converted(code, code0_edge, **options):
    """The one record of a conversion of code whose CODE[0] toggles at code0_edge."""
    waves = conversion_waves(code, **options)
    waves.signals["start"] = digital([1 * NS, 60.5 * NS], waves.time)
    waves.signals["code0"] = digital([code0_edge], waves.time)
    [record] = conversions.split(waves, VDD)
    return record


def test_code_read_differs_from_decisions():
    record = converted(700, 100 * NS)
    assert record.code == 701
    assert record.decided_code == 700


def test_code_is_read_as_done_rises():
    record = converted(700, 201 * NS, done_at=200 * NS)
    assert record.code == 700
    assert record.decided_code == 700
    assert converted(700, 199.5 * NS, done_at=200 * NS).code == 701


def test_late_code_bit_is_a_mismatch():
    record = converted(513, 200.5 * NS, done_at=200 * NS)
    assert record.code == 512
    assert record.code != record.decided_code


def test_missing_code_signal_fails():
    waves = conversion_waves(513)
    waves.signals["start"] = digital([1 * NS, 60.5 * NS], waves.time)
    del waves.signals["code4"]
    with pytest.raises(WaveError):
        conversions.split(waves, VDD)


def test_spread_and_gain_known_answer():
    spread, gain = conversions.spread_and_gain([972, 972, 973], [51, 51, 50], 0.9, -0.9, 2.0 / 1024)
    assert spread == 1
    assert gain == pytest.approx(100 * (921 / 921.6 - 1))


def test_spread_picks_the_worst_level_in_either_order():
    assert conversions.spread_and_gain([972, 975], [51, 51], 0.9, -0.9, 2.0 / 1024)[0] == 1.5
    assert conversions.spread_and_gain([972, 972], [51, 48, 51], 0.9, -0.9, 2.0 / 1024)[0] == 3


def test_gain_sign_follows_the_span():
    assert conversions.spread_and_gain([950], [70], 0.9, -0.9, 2.0 / 1024)[1] < 0
    assert conversions.spread_and_gain([990], [30], 0.9, -0.9, 2.0 / 1024)[1] > 0


def test_gain_needs_both_levels():
    with pytest.raises(ValueError):
        conversions.spread_and_gain([], [51], 0.9, -0.9, 2.0 / 1024)


def test_bit_periods_take_the_worst_in_either_order():
    fast = conversions.Conversion(0, 0, 1, clkc_rises=[index * 10.0 for index in range(10)])
    slow = conversions.Conversion(0, 0, 1, clkc_rises=[index * 12.0 for index in range(10)])
    assert conversions.bit_periods([fast, slow]) == [12.0] * 9
    assert conversions.bit_periods([slow, fast]) == [12.0] * 9


def settling_waves(tau):
    time = [index * 0.01 * NS for index in range(2001)]
    topp, topn = [], []
    for when in time:
        step = 0.0 if when < 2 * NS else 0.25 * (1 - pow(2.718281828, -(when - 2 * NS) / tau))
        topp.append(0.9 - step)
        topn.append(0.9 + step)
    return Waves(time, {"topp": topp, "topn": topn})


def test_dac_margin_known_answer():
    import math
    tau = 0.3 * NS
    record = conversions.Conversion(0, 0, 20 * NS, decision_times=[1.9 * NS], clkc_rises=[0.5 * NS, 8 * NS])
    band = 1e-3
    margin = conversions.dac_margin(settling_waves(tau), record, band)
    # difference is 0.5 (1 - exp(-t / tau)); it enters the band around its value at 8 ns at time t
    final = 0.5 * (1 - math.exp(-6 * NS / tau))
    entry = 2 * NS - tau * math.log((0.5 - final + band) / 0.5)
    assert margin == pytest.approx(8 * NS - entry, abs=0.02 * NS)


def test_dac_margin_shrinks_with_slower_settling():
    record = conversions.Conversion(0, 0, 20 * NS, decision_times=[1.9 * NS], clkc_rises=[0.5 * NS, 8 * NS])
    fast = conversions.dac_margin(settling_waves(0.3 * NS), record, 1e-3)
    slow = conversions.dac_margin(settling_waves(0.6 * NS), record, 1e-3)
    assert slow < fast


def test_power_from_supply_and_reference():
    time = [0.0, 1e-6]
    waves = Waves(time, {"i:vdd": [-50e-6, -50e-6], "i:vrefp_source": [-10e-6, -10e-6]})
    assert conversions.power(waves, 1.8, 1.0, 0, 1e-6) == pytest.approx(100e-6)


def test_endpoint_inl_known_answer_in_both_orders():
    straight = [64 + 64 * index for index in range(15)]
    bent = list(straight)
    bent[4] += 2
    assert endpoint_inl(straight) == 0
    assert endpoint_inl(bent) == 2
    assert endpoint_inl(list(reversed(bent))) == 2
    bent[9] -= 3
    assert endpoint_inl(bent) == 3


def test_endpoint_inl_rejects_short_or_flat_input():
    with pytest.raises(ValueError):
        endpoint_inl([1, 2])
    with pytest.raises(ValueError):
        endpoint_inl([5, 7, 5])


def test_deciding_comparison_of_major_carries():
    assert conversions.deciding_index(512) == 0
    assert conversions.deciding_index(768) == 1
    assert conversions.deciding_index(256) == 1
    assert conversions.deciding_index(128) == 2
    assert conversions.deciding_index(513) == 9
    assert conversions.deciding_index(0) == 0


def test_deciding_index_rejects_codes_out_of_range():
    with pytest.raises(ValueError):
        conversions.deciding_index(1024)
    with pytest.raises(ValueError):
        conversions.deciding_index(-1)


def test_losing_output_peak_is_kept_for_each_decision():
    waves = conversion_waves(513)
    waves.signals["start"] = digital([1 * NS, 60.5 * NS], waves.time)
    [record] = conversions.split(waves, VDD)
    assert len(record.losing_peaks) == 10
    assert max(record.losing_peaks) == pytest.approx(0.0)
    assert conversions.both_fired([record], VDD) == 0


def test_both_outputs_firing_is_counted():
    waves = conversion_waves(513)
    waves.signals["start"] = digital([1 * NS, 60.5 * NS], waves.time)
    # second decision (OUTN wins at 77.5 ns): OUTP pulses inside the same READY pulse
    waves.signals["outp"] = [max(a, b) for a, b in
                             zip(waves["outp"], digital([77.6 * NS, 77.9 * NS], waves.time))]
    [record] = conversions.split(waves, VDD)
    assert record.decisions[1] == 0
    assert record.losing_peaks[1] == pytest.approx(VDD)
    assert conversions.both_fired([record], VDD) == 1
    assert conversions.both_fired([record, record], VDD) == 2


def test_ready_timing_reads_the_shortest_pulse_and_period():
    [record] = conversions.split(conversion_waves(513), VDD)
    high, period = conversions.ready_timing([record])
    assert high == pytest.approx(0.5 * NS, abs=0.01 * NS)
    assert period == pytest.approx(12 * NS, abs=0.01 * NS)


def test_ready_timing_takes_the_worst_in_either_order():
    [fast] = conversions.split(conversion_waves(513, bit=8 * NS), VDD)
    [slow] = conversions.split(conversion_waves(513, bit=12 * NS), VDD)
    fast.ready_highs[3] = 0.2 * NS
    for records in ([fast, slow], [slow, fast]):
        high, period = conversions.ready_timing(records)
        assert high == pytest.approx(0.2 * NS)
        assert period == pytest.approx(8 * NS, abs=0.01 * NS)


def test_ready_timing_without_pulses_fails():
    record = conversions.Conversion(track_start=0.0, sample=1e-9, end=2e-9)
    with pytest.raises(ValueError):
        conversions.ready_timing([record])


def test_largest_difference_in_either_order():
    assert conversions.largest_difference([980, 43, 511], [979, 45, 511]) == 2
    assert conversions.largest_difference([979, 45, 511], [980, 43, 511]) == 2
    assert conversions.largest_difference([980, 43], [980, 43]) == 0


def test_largest_difference_needs_every_code():
    assert conversions.largest_difference([980, None], [980, 43]) is None
    assert conversions.largest_difference([980, 43], [None, 43]) is None
    with pytest.raises(ValueError):
        conversions.largest_difference([980], [980, 43])
    with pytest.raises(ValueError):
        conversions.largest_difference([], [])


def test_done_after_result_known_answer():
    records = conversions.split(conversion_waves(513), VDD)
    assert conversions.done_after_result(records) == pytest.approx(0.3 * NS, abs=0.01 * NS)


def moved_bit(name, when, code=513):
    waves = conversion_waves(code)
    waves.signals[name] = digital([when], waves.time)
    return waves


def test_done_after_result_takes_the_last_bit_of_any_name():
    done = conversion_waves(513).crossings("done", VDD / 2, "rise")[0]
    for name in ("code9", "code0"):
        records = conversions.split(moved_bit(name, done - 0.15 * NS), VDD)
        assert conversions.done_after_result(records) == pytest.approx(0.1 * NS, abs=0.01 * NS)


def test_done_after_result_takes_the_least_in_either_order():
    done = conversion_waves(513).crossings("done", VDD / 2, "rise")[0]
    early = conversions.split(moved_bit("code0", done - 0.55 * NS), VDD)
    late = conversions.split(moved_bit("code0", done - 0.15 * NS), VDD)
    assert conversions.done_after_result(early + late) == pytest.approx(0.1 * NS, abs=0.01 * NS)
    assert conversions.done_after_result(late + early) == pytest.approx(0.1 * NS, abs=0.01 * NS)


def test_bit_after_done_is_negative():
    done = conversion_waves(513).crossings("done", VDD / 2, "rise")[0]
    records = conversions.split(moved_bit("code0", done + 0.45 * NS), VDD)
    assert conversions.done_after_result(records) == pytest.approx(-0.5 * NS, abs=0.01 * NS)


def test_done_after_result_reads_test_out_alone_when_codes_are_not_read():
    waves = conversion_waves(0)
    done = waves.crossings("done", VDD / 2, "rise")[0]
    waves.signals["test_out"] = digital([done - 0.75 * NS], waves.time)
    records = conversions.split(waves, VDD, read_code=False)
    assert conversions.done_after_result(records) == pytest.approx(0.7 * NS, abs=0.01 * NS)


def test_done_after_result_needs_a_moved_bit_and_done():
    assert conversions.done_after_result(conversions.split(conversion_waves(0), VDD)) is None
    assert conversions.done_after_result(conversions.split(conversion_waves(513, drop_done=True), VDD)) is None


def test_done_after_result_missing_or_garbled_bit_fails():
    waves = conversion_waves(513)
    del waves.signals["code4"]
    with pytest.raises(WaveError, match="no signal code4"):
        conversions.split(waves, VDD)
    waves = conversion_waves(513)
    waves.signals["code4"] = waves.signals["code4"][:-1]
    with pytest.raises(WaveError):
        Waves(waves.time, waves.signals)
