#!/usr/bin/env python3
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import conversions, model, sequence  # noqa: E402
from measure.bench import LEAD, PERIOD, SAMPLE, BenchError, Environment, primed_parts, simulate, run_bench  # noqa: E402
from measure.characterise import characterise  # noqa: E402
from measure.search import bisect_transition  # noqa: E402

LEVEL = 0.9
COUNT = 32
MODEL_SEED = 1
# The bracket is off centre, so no trial lands on the exact balance of the nominal circuit.
SEARCH_LOW_LSB = -8.05
SEARCH_HIGH_LSB = 7.95
SEARCH_RESOLUTION_LSB = 0.1
SIGNALS = ["v(start)", "v(ready)", "v(outp)", "v(outn)", "v(clkc)", "v(done)"] + \
    [f"v({name})" for name in conversions.CODE_SIGNALS] + \
    ["v(topp)", "v(topn)", "i(vdd)", "i(vrefp_source)"]
def first_decision(env, level, index):
    waves, cpu = simulate(env, f"search{index:02d}", [level], SAMPLE + 30e-9,
                          ["v(start)", "v(ready)", "v(outp)", "v(outn)"], folder="search")
    ready = waves.crossings("ready", env.vdd / 2, "rise", SAMPLE)
    if not ready:
        raise BenchError(f"no first decision at {level * 1e3:.4f} mV")
    return int(waves.value_at("outp", ready[0]) > waves.value_at("outn", ready[0])), cpu


def mid_scale(env):
    """Brackets the mid-scale transition by first decisions alone, then converts once inside it."""
    lsb = env.lsb
    cpu_total = 0.0

    def decide(level, index):
        nonlocal cpu_total
        decision, cpu = first_decision(env, level, index)
        cpu_total += cpu
        return decision

    low_end, high_end = bisect_transition(decide, SEARCH_LOW_LSB * lsb, SEARCH_HIGH_LSB * lsb,
                                          SEARCH_RESOLUTION_LSB * lsb)
    middle = (low_end + high_end) / 2
    waves, cpu = simulate(env, "mid", [middle], LEAD + PERIOD, SIGNALS[:6 + 10], folder="search")
    records = conversions.split(waves, env.vdd)
    return middle, records, cpu_total + cpu


def main():
    env = Environment.from_env()
    lsb = env.lsb
    levels = sequence.alternating(LEVEL, COUNT)

    # Two converter runs at a time all through, since each holds about 1.4 GB and CI runs this
    # bench at four corners at once. The longer half goes first with the mid-scale search beside
    # it and then the other half, so neither slot idles through the search. The block runs for
    # the model follow the longer half. The second half is primed with the level before it.
    first_half, second_half = primed_parts(levels, 2)
    with ThreadPoolExecutor(max_workers=2) as pool:
        second = pool.submit(sequence.convert, env, "sequence_b", *second_half, SIGNALS)
        search = pool.submit(mid_scale, env)
        first = pool.submit(sequence.convert, env, "sequence_a", *first_half, SIGNALS)
        blocks = pool.submit(characterise, env, env.directory / "characterise")
        parts = [first.result(), second.result()]
        middle, mid, search_cpu = search.result()
        params = blocks.result()
    records = parts[0].records + parts[1].records
    sequence_cpu = sum(part.cpu for part in parts)

    # ALTERNATING SEQUENCE
    complete = [record for record in records if record.complete]
    spread, gain_error = sequence.spread_and_gain(levels, records, lsb)
    mismatches = sum(1 for record in complete if record.code != record.decided_code)
    both = conversions.both_fired(records + mid, env.vdd)
    power = sequence.mean_power(parts)
    periods = conversions.bit_periods(complete)
    margins = parts[0].margins + parts[1].margins
    mid_done = int(len(mid) == 1 and mid[0].complete)
    ready_high, ready_period = conversions.ready_timing(complete + [record for record in mid if record.complete])

    # MODEL ON THE SAME INPUTS
    # Without noise, since the transistor runs have none, and the near-mid-scale level sits
    # within 0.1 LSB of the transition.
    conditions = model.Conditions.from_environment(env)
    model_codes = model.convert(params, levels, env.directory / "model", MODEL_SEED, conditions, noise=False)
    model_mid = model.convert(params, [middle], env.directory / "model_mid", MODEL_SEED, conditions, noise=False)
    model_middle = model.mid_scale_transition(params, SEARCH_LOW_LSB * lsb, SEARCH_HIGH_LSB * lsb,
                                              SEARCH_RESOLUTION_LSB * lsb, env.directory / "model_search",
                                              MODEL_SEED, conditions)
    transistor_codes = [record.code if record.complete else None for record in records]
    transistor_codes.append(mid[0].code if mid_done else None)
    model_error = conversions.largest_difference(model_codes + model_mid, transistor_codes)

    # FIGURES
    print(f"spread_lsb = {spread:g}")
    print(f"gain_error_pct = {abs(gain_error):.4f}")
    print(f"gain_error_signed_pct = {gain_error:.4f}")
    print(f"completed = {len(complete)}")
    print(f"code_mismatches = {mismatches}")
    print(f"power_uw = {power * 1e6:.3f}")
    print(f"mid_level_uv = {middle * 1e6:.2f}")
    print(f"mid_done = {mid_done}")
    print(f"both_fired = {both}")
    if mid_done:
        print(f"mid_last_bit_ns = {mid[0].last_decision * 1e9:.3f}")
        print(f"mid_code = {mid[0].code}")
        print(f"mid_code_mismatches = {int(mid[0].code != mid[0].decided_code)}")
        print(f"mid_losing_peak_v = {max(mid[0].losing_peaks):.4f}")
    if len(complete) == COUNT and mid_done:
        worst = max([record.last_decision for record in complete] + [mid[0].last_decision])
        print(f"last_bit_ns = {worst * 1e9:.3f}")
    for index, record in enumerate(records):
        if record.complete:
            print(f"code_{index} = {record.code}")
    for key in model.KEYS:
        print(f"param_{key} = {params[key]:.6g}")
    print(f"hold_delay_ns = {params['hold_delay_s'] * 1e9:.3f}")
    for index, code in enumerate(model_codes):
        if code is not None:
            print(f"model_code_{index} = {code}")
    if model_mid[0] is not None:
        print(f"model_mid_code = {model_mid[0]}")
    if model_error is not None:
        print(f"model_error_lsb = {model_error}")
    print(f"model_mid_level_uv = {model_middle * 1e6:.2f}")
    print(f"model_transition_signed_lsb = {(model_middle - middle) / lsb:.3f}")
    print(f"model_transition_lsb = {abs(model_middle - middle) / lsb:.3f}")
    for index, period in enumerate(periods, start=1):
        print(f"clkc_period_{index}_ns = {period * 1e9:.3f}")
    print(f"ready_high_min_ns = {ready_high * 1e9:.3f}")
    done_after = conversions.done_after_result(records + mid)
    if done_after is not None:
        print(f"done_after_result_ns = {done_after * 1e9:.3f}")
    print(f"ready_period_min_ns = {ready_period * 1e9:.3f}")
    if margins:
        print(f"dac_margin_ns = {min(margins) * 1e9:.3f}")
    print(f"cpu_sequence_s = {sequence_cpu:.1f}")
    print(f"cpu_search_s = {search_cpu:.1f}")


if __name__ == "__main__":
    run_bench(main, "accuracy")
