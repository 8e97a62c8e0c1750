#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import conversions  # noqa: E402
from measure.bench import PERIOD, TRACK, BenchError, Environment, simulate  # noqa: E402
from measure.search import bisect_transition  # noqa: E402
from measure.waves import WaveError  # noqa: E402

LEVEL = 0.9
COUNT = 32
SIGNALS = ["v(start)", "v(ready)", "v(outp)", "v(outn)", "v(clkc)", "v(done)"] + \
    [f"v({name})" for name in conversions.CODE_SIGNALS] + \
    ["v(topp)", "v(topn)", "i(vdd)", "i(vrefp_source)"]
def first_decision(env, level, index):
    waves, cpu = simulate(env, f"search{index:02d}", [level], TRACK + 30e-9,
                          ["v(start)", "v(ready)", "v(outp)", "v(outn)"])
    ready = waves.crossings("ready", env.vdd / 2, "rise", TRACK)
    if not ready:
        raise BenchError(f"no first decision at {level * 1e3:.4f} mV")
    return int(waves.value_at("outp", ready[0]) > waves.value_at("outn", ready[0])), cpu


def main():
    env = Environment.from_env()
    lsb = env.lsb
    cpu_total = 0.0

    # ALTERNATING SEQUENCE
    levels = [LEVEL if index % 2 == 0 else -LEVEL for index in range(COUNT)]
    waves, cpu = simulate(env, "sequence", levels, COUNT * PERIOD, SIGNALS)
    cpu_total += cpu
    records = conversions.split(waves, env.vdd)[:COUNT]
    if len(records) != COUNT:
        raise BenchError(f"{len(records)} sample edges, expected {COUNT}")
    complete = [record for record in records if record.complete]
    high = [record.code for level, record in zip(levels, records) if record.complete and level > 0]
    low = [record.code for level, record in zip(levels, records) if record.complete and level < 0]
    spread, gain_error = conversions.spread_and_gain(high, low, LEVEL, -LEVEL, lsb)
    mismatches = sum(1 for record in complete if record.code != record.decided_code)
    power = conversions.power(waves, env.vdd, env.vref, PERIOD, COUNT * PERIOD)
    periods = conversions.bit_periods(complete)
    margins = [conversions.dac_margin(waves, record, lsb / 4) for record in complete]
    margins = [margin for margin in margins if margin is not None]

    # MID-SCALE TRANSITION
    def decide(level, index):
        nonlocal cpu_total
        decision, cpu = first_decision(env, level, index)
        cpu_total += cpu
        return decision

    low_end, high_end = bisect_transition(decide, -8 * lsb, 8 * lsb, 0.1 * lsb)
    middle = (low_end + high_end) / 2
    mid_waves, cpu = simulate(env, "mid", [middle], PERIOD, SIGNALS[:6 + 10])
    cpu_total += cpu
    mid = conversions.split(mid_waves, env.vdd)
    mid_done = int(len(mid) == 1 and mid[0].complete)

    # FIGURES
    print(f"spread_lsb = {spread:g}")
    print(f"gain_error_pct = {abs(gain_error):.4f}")
    print(f"gain_error_signed_pct = {gain_error:.4f}")
    print(f"completed = {len(complete)}")
    print(f"code_mismatches = {mismatches}")
    print(f"power_uw = {power * 1e6:.3f}")
    print(f"mid_level_uv = {middle * 1e6:.2f}")
    print(f"mid_done = {mid_done}")
    if mid_done:
        print(f"mid_last_bit_ns = {mid[0].last_decision * 1e9:.3f}")
    if len(complete) == COUNT and mid_done:
        worst = max([record.last_decision for record in complete] + [mid[0].last_decision])
        print(f"last_bit_ns = {worst * 1e9:.3f}")
    for index, record in enumerate(records):
        if record.complete:
            print(f"code_{index} = {record.code}")
    for index, period in enumerate(periods, start=1):
        print(f"clkc_period_{index}_ns = {period * 1e9:.3f}")
    if margins:
        print(f"dac_margin_ns = {min(margins) * 1e9:.3f}")
    print(f"cpu_s = {cpu_total:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveError, ValueError) as error:
        print(f"accuracy: {error}", file=sys.stderr)
        sys.exit(1)
