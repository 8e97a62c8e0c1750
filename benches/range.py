#!/usr/bin/env python3
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import conversions, sequence  # noqa: E402
from measure.bench import RANGE_RATE, Environment, primed_parts, run_bench  # noqa: E402

LEVEL = 0.9
COUNT = 8
PARTS = 2
SIGNALS = ["v(start)", "v(ready)", "v(outp)", "v(outn)", "v(done)"] + \
    [f"v({name})" for name in conversions.CODE_SIGNALS] + ["i(vdd)", "i(vrefp_source)"]


def main():
    env = Environment.from_env()
    levels = sequence.alternating(LEVEL, COUNT)

    # Two primed runs side by side, as in the accuracy bench, at 2.0 MS/s with the longest track phase
    parts = primed_parts(levels, PARTS)
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(
            lambda item: sequence.convert(env, f"part{item[0]}", *item[1], SIGNALS, RANGE_RATE), enumerate(parts)))
    records = [record for part in results for record in part.records]

    complete = [record for record in records if record.complete]
    spread, gain_error = sequence.spread_and_gain(levels, records, env.lsb)
    power = sequence.mean_power(results)
    print(f"spread_lsb = {spread:g}")
    print(f"gain_error_pct = {abs(gain_error):.4f}")
    print(f"gain_error_signed_pct = {gain_error:.4f}")
    print(f"completed = {len(complete)}")
    print(f"code_mismatches = {sum(1 for record in complete if record.code != record.decided_code)}")
    print(f"power_uw = {power * 1e6:.3f}")
    print(f"energy_pj = {power * RANGE_RATE.period * 1e12:.3f}")
    if complete:
        print(f"last_bit_ns = {max(record.last_decision for record in complete) * 1e9:.3f}")
    for index, record in enumerate(records):
        if record.complete:
            print(f"code_{index} = {record.code}")
    print(f"cpu_s = {sum(part.cpu for part in results):.1f}")


if __name__ == "__main__":
    run_bench(main, "range")
