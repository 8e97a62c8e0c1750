import json
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import dac, model
from measure.bench import EDGE, LEAD, TRACK

CASES = Path(__file__).resolve().parent / "cases"
QUIET = model.Conditions(vdd=1.8, vref=1.0, vcm=0.9, temperature_c=-273.15)
LSB = 2 * QUIET.vref / 1024


def tt_params(**changes):
    params = json.loads((CASES / "model_params_tt.json").read_text())
    params.update(changes)
    return params


def ideal_params(**changes):
    """The tt stand-ins without offsets or comparator noise."""
    return tt_params(**{"switch_offset_v": 0.0, "comparator_offset_v": 0.0, "comparator_noise_v": 0.0, **changes})


def weights(params):
    return ([params[f"weight_p_{bit}"] for bit in range(9)],
            [params[f"weight_n_{bit}"] for bit in range(9)])


def transition_v(params, code):
    return dac.transitions(*weights(params))[code - 1] * LSB


def code_of(params, difference):
    levels = dac.transitions(*weights(params))
    return sum(1 for level in levels if level * LSB < difference)


def decision_s(params, overdrive):
    """The model's decision time: a line in ln(1 mV / overdrive) through the 1 and 10 mV times
    below 10 mV and through the 10 and 100 mV times above."""
    x = math.log(1e-3 / abs(overdrive))
    knee = math.log(0.1)
    small = (params["decision_s_1mv"] - params["decision_s_10mv"]) / math.log(10)
    large = (params["decision_s_10mv"] - params["decision_s_100mv"]) / math.log(10)
    if x >= knee:
        return params["decision_s_1mv"] + small * x
    return params["decision_s_1mv"] + small * knee + large * (x - knee)


def quantised_sine(amplitude_lsb, noise_lsb=0.0, points=4096, cycles=1947, seed=3):
    phase = 2 * math.pi * cycles * np.arange(points) / points
    analog = 512 + amplitude_lsb * np.sin(phase)
    if noise_lsb:
        analog = analog + np.random.default_rng(seed).normal(0.0, noise_lsb, points)
    return [int(code) for code in np.clip(np.floor(analog), 0, 1023)]


# PARAMETERS
def test_every_key_becomes_a_plusarg():
    arguments = model.plusargs(tt_params())
    assert len(arguments) == len(model.KEYS) == 35
    assert "+bukrin_ron_ohm_0=92" in arguments
    assert "+bukrin_top_cap_f=4.85e-12" in arguments


def test_a_missing_key_fails():
    params = tt_params()
    del params["settle_delay_s"]
    with pytest.raises(model.ModelError, match="settle_delay_s"):
        model.plusargs(params)


@pytest.mark.parametrize("changes", [{"extra_s": 1.0}, {"top_cap_f": float("nan")}, {"ron_ohm_3": "low"}])
def test_an_unknown_or_unusable_value_fails(changes):
    with pytest.raises(model.ModelError):
        model.plusargs(tt_params(**changes))


def test_temperature_comes_from_the_corner():
    class Corner:
        vdd, vref, vcm = 1.62, 1.0, 0.9
    conditions = model.Conditions.from_environment(Corner(), {"SIGNOFF_TEMP": "85"})
    assert conditions == model.Conditions(1.62, 1.0, 0.9, 85.0)
    with pytest.raises(model.ModelError):
        model.Conditions.from_environment(Corner(), {})


# RESULT LINES
def test_results_fall_into_their_conversions():
    results = model.read_results((CASES / "model_codes_gap.txt").read_text(), 4)
    assert [None if result is None else result.code for result in results] == [982, None, None, 512]
    assert results[3].test_out == 1
    assert results[0].done == pytest.approx(155.3392e-9)


@pytest.mark.parametrize("case", ["model_codes_garbled.txt", "model_codes_twice.txt",
                                  "model_codes_track.txt", "model_codes_range.txt"])
def test_bad_result_lines_fail(case):
    with pytest.raises(model.ModelError):
        model.read_results((CASES / case).read_text(), 4)


def test_a_result_after_the_last_conversion_fails():
    with pytest.raises(model.ModelError):
        model.read_results((CASES / "model_codes_gap.txt").read_text(), 3)


# SNDR
def test_ideal_quantiser_at_full_scale():
    assert model.sndr_db(quantised_sine(512.0), cycles=1947) == pytest.approx(61.96, abs=0.3)


def test_known_noise_sets_the_sndr():
    amplitude = 512 * 10 ** (-1 / 20)
    expected = 10 * math.log10((amplitude ** 2 / 2) / (1 / 12 + 1.0))
    assert model.sndr_db(quantised_sine(amplitude, noise_lsb=1.0), cycles=1947) == pytest.approx(expected, abs=0.3)


def test_enob_of_the_ideal_quantiser():
    assert model.enob(61.96) == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("codes", [
    quantised_sine(400.0)[:32],
    quantised_sine(400.0)[:100] + [None] + quantised_sine(400.0)[101:],
    quantised_sine(400.0)[:100] + [511.5] + quantised_sine(400.0)[101:],
    quantised_sine(400.0)[:100] + [1024] + quantised_sine(400.0)[101:],
    [512] * 4096,
])
def test_a_garbled_or_short_record_fails(codes):
    with pytest.raises(ValueError):
        model.sndr_db(codes)


def test_the_signal_must_sit_in_its_bin():
    with pytest.raises(ValueError, match="bin"):
        model.sndr_db(quantised_sine(400.0), cycles=1949)


def test_an_incoherent_record_is_refused():
    with pytest.raises(model.ModelError):
        model.sine_frequency(1024, 4096)


# MODEL RUNS
def test_codes_turn_at_the_dac_transitions(tmp_path):
    params = ideal_params()
    codes = [1, 2, 255, 256, 257, 511, 512, 513, 700, 767, 768, 1022, 1023]
    levels = []
    for code in codes:
        levels += [transition_v(params, code) + 0.2 * LSB, transition_v(params, code) - 0.2 * LSB]
    converted = model.convert(params, levels, tmp_path, seed=1, conditions=QUIET)
    assert converted == [code - step for code in codes for step in (0, 1)]


def test_offsets_move_the_mid_scale_transition(tmp_path):
    comparator = model.convert(ideal_params(comparator_offset_v=4e-3), [3e-3, 5e-3], tmp_path / "comparator",
                               seed=1, conditions=QUIET)
    assert comparator == [511, 512]
    switch = model.convert(ideal_params(switch_offset_v=4e-3), [-5e-3, -3e-3], tmp_path / "switch",
                           seed=1, conditions=QUIET)
    assert switch == [511, 512]


def test_done_follows_the_loop_timing(tmp_path):
    params = ideal_params()
    level = 0.3137
    results = model.run(params, tmp_path, "timing", 1, 1, QUIET, model.level_source(tmp_path, "timing", [level]))

    # The same loop in Python: each decision's overdrive from the DAC, its time from the fit.
    weights_p, weights_n = weights(params)
    done = LEAD + TRACK + EDGE / 2 + params["hold_delay_s"] + params["settle_delay_s"]
    switched = 0.0
    for bit in range(8, -2, -1):
        difference = level - switched * LSB
        done += decision_s(params, difference) + params["ready_high_s"] + params["settle_delay_s"]
        if bit >= 0:
            switched += weights_p[bit] if difference > 0 else -weights_n[bit]
    assert results[0].code == code_of(params, level)
    assert results[0].done == pytest.approx(done, abs=2e-12)


def test_a_conversion_too_slow_for_its_period_has_no_code(tmp_path):
    codes = model.convert(ideal_params(settle_delay_s=20e-9), [0.5, -0.5], tmp_path, seed=1, conditions=QUIET)
    assert codes == [None, None]


def test_dac_hold_decides_against_the_test_code(tmp_path):
    params = ideal_params()
    for code in (1, 512, 700, 1023):
        levels = [transition_v(params, code) + 0.2 * LSB, transition_v(params, code) - 0.2 * LSB]
        decisions = model.hold_decisions(params, levels, code, tmp_path / str(code), seed=1, conditions=QUIET)
        assert decisions == [1, 0], code


def test_tracking_uses_the_resistance_at_each_side(tmp_path):
    # Only the 1.4 V point is slow, so after a step to +1.0 V around 0.8 V the positive plate
    # (1.3 V) lags and the negative one (0.3 V) does not.
    ron = [100.0] * 5 + [10000.0]
    params = ideal_params(**{f"ron_ohm_{index}": value for index, value in enumerate(ron)})
    conditions = model.Conditions(vdd=1.8, vref=1.0, vcm=0.8, temperature_c=-273.15)
    codes = model.convert(params, [0.0, 1.0], tmp_path, seed=1, conditions=conditions)
    tau = (500 + (ron[4] + ron[5]) / 2) * params["top_cap_f"]
    held = 1.0 - 0.5 * math.exp(-TRACK / tau)
    assert codes[1] == pytest.approx(code_of(params, held), abs=2)


def test_comparator_noise_spreads_the_decision(tmp_path):
    # Small against the LSB, so the noise moves only the mid-scale decision.
    sigma = 0.3e-3
    params = ideal_params(comparator_noise_v=sigma)
    level = transition_v(params, 512) + 0.5 * sigma
    codes = model.convert(params, [level] * 400, tmp_path, seed=7, conditions=QUIET)
    share = sum(1 for code in codes if code == 512) / len(codes)
    assert set(codes) == {511, 512}
    assert share == pytest.approx(0.691, abs=0.06)


def test_ktc_noise_follows_the_plate_capacitance(tmp_path):
    capacitance = 100e-15
    sigma = math.sqrt(2 * 1.380649e-23 * 300.0 / capacitance)
    params = ideal_params(top_cap_f=capacitance)
    level = transition_v(params, 512) + sigma
    warm = model.Conditions(vdd=1.8, vref=1.0, vcm=0.9, temperature_c=300.0 - 273.15)
    codes = model.convert(params, [level] * 400, tmp_path / "warm", seed=7, conditions=warm)
    assert sum(1 for code in codes if code == 512) / len(codes) == pytest.approx(0.841, abs=0.06)
    quiet = model.convert(params, [level] * 20, tmp_path / "quiet", seed=7, conditions=QUIET)
    assert quiet == [512] * 20


def test_sine_through_the_model(tmp_path):
    # kT/C noise of 2 mV differential is input noise, so the SNDR follows from it alone.
    sigma = 2e-3
    temperature = 300.0
    params = ideal_params(top_cap_f=2 * 1.380649e-23 * temperature / sigma ** 2)
    warm = model.Conditions(vdd=1.8, vref=1.0, vcm=0.9, temperature_c=temperature - 273.15)
    codes = model.sine_codes(params, tmp_path, seed=1, cycles=127, points=512, conditions=warm)
    step = LSB * params["weight_p_8"] / 256
    amplitude = 10 ** (-1 / 20) / step
    expected = 10 * math.log10((amplitude ** 2 / 2) / (1 / 12 + (sigma / step) ** 2))
    assert model.sndr_db(codes, cycles=127) == pytest.approx(expected, abs=0.5)


def test_unusable_figures_stop_the_model(tmp_path):
    equal = ideal_params(decision_s_1mv=2e-9, decision_s_10mv=2e-9, decision_s_100mv=2e-9)
    with pytest.raises(model.ModelError):
        model.convert(equal, [0.1], tmp_path, seed=1)


# DECISION TIME
def model_decisions(tmp_path, params, overdrives):
    program = tmp_path / "decision.vvp"
    root = Path(__file__).resolve().parent.parent
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(root / "tests/model/decision_tb.sv"),
                    str(root / "model/bukrin_adc.sv"), str(root / "rtl/sar_logic.sv")], check=True)
    arguments = [f"+overdrive_{index}={value:.12g}" for index, value in enumerate(overdrives)]
    result = subprocess.run(["vvp", "-n", str(program), *model.plusargs(params), *arguments],
                            capture_output=True, text=True, check=True)
    times = [float(line.split()[2]) * 1e-9 for line in result.stdout.splitlines() if line.startswith("decision ")]
    assert len(times) == len(overdrives)
    return times


@pytest.mark.parametrize("times", [(2.683e-9, 2.462e-9, 1.838e-9), (3.0e-9, 2.0e-9, 1.5e-9), (3.0e-9, 2.8e-9, 2.0e-9)])
def test_decision_time_meets_its_three_points(tmp_path, times):
    # Bent either way at 10 mV, the fit meets every point within 0.05 ns on either side.
    params = ideal_params(decision_s_1mv=times[0], decision_s_10mv=times[1], decision_s_100mv=times[2])
    found = model_decisions(tmp_path, params, [1e-3, 1e-2, 1e-1, -1e-3, -1e-2, -1e-1])
    for measured, expected in zip(found, list(times) * 2):
        assert measured == pytest.approx(expected, abs=0.05e-9)


def test_small_overdrive_follows_the_low_segment(tmp_path):
    params = ideal_params(decision_s_1mv=2.683e-9, decision_s_10mv=2.462e-9, decision_s_100mv=1.838e-9)
    slow, fast = model_decisions(tmp_path, params, [1e-5, 1.0])
    assert slow == pytest.approx(2.683e-9 + 2 * 0.221e-9, abs=1e-12)
    assert fast == pytest.approx(1.838e-9 - 0.624e-9, abs=1e-12)
    assert slow == pytest.approx(decision_s(params, 1e-5), abs=1e-12)


def test_a_time_that_grows_with_overdrive_stops_the_model(tmp_path):
    params = ideal_params(decision_s_1mv=2.0e-9, decision_s_10mv=2.2e-9, decision_s_100mv=1.0e-9)
    with pytest.raises(model.ModelError):
        model.convert(params, [0.1], tmp_path, seed=1)


# NOISE SWITCH AND FIRST DECISIONS
def test_a_noiseless_run_draws_no_noise(tmp_path):
    # Ten LSB of comparator noise and 2 mV of kT/C, all left out.
    params = ideal_params(comparator_noise_v=10 * LSB, top_cap_f=2e-15)
    level = transition_v(params, 512) + 0.05 * LSB
    codes = model.convert(params, [level, -level] * 20, tmp_path / "quiet", seed=7, noise=False)
    assert codes == [512, 511] * 20
    noisy = model.convert(params, [level, -level] * 20, tmp_path / "noisy", seed=7)
    assert noisy != codes


def test_first_decisions_turn_at_the_offset(tmp_path):
    params = ideal_params(comparator_offset_v=3e-3, comparator_noise_v=1e-3)
    assert model.first_decision(params, 3.2e-3, tmp_path / "above", seed=1, noise=False) == 1
    assert model.first_decision(params, 2.8e-3, tmp_path / "below", seed=1, noise=False) == 0
    low = model.first_decision(ideal_params(switch_offset_v=-3e-3), 2.8e-3, tmp_path / "switch", seed=1, noise=False)
    assert low == 0


@pytest.mark.parametrize("comparator, switch", [(3e-3, -1e-3), (-1e-3, 3e-3)])
def test_mid_scale_transition_is_comparator_less_switch_offset(tmp_path, comparator, switch):
    params = ideal_params(comparator_offset_v=comparator, switch_offset_v=switch, comparator_noise_v=1e-3)
    transition = model.mid_scale_transition(params, -8.05 * LSB, 7.95 * LSB, 0.1 * LSB, tmp_path, seed=1)
    assert transition == pytest.approx(comparator - switch, abs=0.05 * LSB)


@pytest.mark.parametrize("text", ["155.3 1 0\n", "155.3 2\n", "155.3 x\n", "155.3 1\n156.0 0\n", "30.0 1\n"])
def test_bad_decision_lines_fail(text):
    with pytest.raises(model.ModelError):
        model.read_decisions(text, 1)


def test_decisions_fall_into_their_conversions():
    assert model.read_decisions("90.5 1\n600.2 0\n", 3) == [1, None, 0]


# START PERIOD AND TRACK
def test_half_rate_clock_spaces_the_conversions(tmp_path):
    clock = model.Clock(500e-9, 250e-9)
    params = ideal_params()
    source = model.level_source(tmp_path, "slow", [0.3137, -0.3137])
    results = model.run(params, tmp_path, "slow", 2, 1, QUIET, source, clock=clock)
    fast = model.run(params, tmp_path, "fast", 2, 1, QUIET, model.level_source(tmp_path, "fast", [0.3137, -0.3137]))
    # Each DONE comes the same time after its own sample edge.
    for slow_result, fast_result, index in zip(results, fast, range(2)):
        assert slow_result.code == fast_result.code
        slow_after = slow_result.done - (LEAD + index * 500e-9 + 250e-9)
        fast_after = fast_result.done - (LEAD + index * 250e-9 + TRACK)
        assert slow_after == pytest.approx(fast_after, abs=1e-12)
    with pytest.raises(model.ModelError):
        model.read_results("200.0 512 0\n", 2, clock)


@pytest.mark.parametrize("period, track", [(500e-9, 500e-9), (250e-9, 0.5e-9), (500e-9, float("nan"))])
def test_a_track_outside_its_period_is_refused(period, track):
    with pytest.raises(model.ModelError):
        model.Clock(period, track)


def test_sine_frequency_follows_the_period():
    assert model.sine_frequency(1949, 4096, model.Clock(500e-9, 250e-9)) == pytest.approx(951.66e3, rel=1e-5)
    assert model.sine_frequency(1947, 4096) == pytest.approx(1.9014e6, rel=1e-4)
