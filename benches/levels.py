#!/usr/bin/env python3
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import conversions  # noqa: E402
from measure.bench import LEAD, PERIOD, BenchError, Environment, simulate, run_bench  # noqa: E402

# Differential inputs in volts, over-range at both ends. Each is moved up by half an LSB in the
# run, so none lands on a code transition.
LEVELS = [-1.1, -0.7, -0.3, -0.05, 0.05, 0.3, 0.7, 1.1]
SIGNALS = ["v(start)", "v(ready)", "v(outp)", "v(outn)", "v(done)"] + \
    [f"v({name})" for name in conversions.CODE_SIGNALS]


def ideal_code(level, lsb):
    return min(1023, max(0, 512 + math.floor(level / lsb)))


def convert(env, index, level):
    waves, cpu = simulate(env, f"level{index}", [level], LEAD + PERIOD, SIGNALS, folder="levels")
    records = conversions.split(waves, env.vdd)
    if len(records) != 1 or not records[0].complete:
        raise BenchError(f"the conversion of {level:+.4f} V did not finish")
    return records[0].code, cpu


def main():
    env = Environment.from_env()
    lsb = env.lsb
    inputs = [level + lsb / 2 for level in LEVELS]
    # Each converter run holds about 1.4 GB, so two at a time as in the other converter benches.
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda item: convert(env, *item), enumerate(inputs)))

    for index, (level, (code, _)) in enumerate(zip(inputs, results)):
        print(f"input_{index}_mv = {level * 1e3:.3f}")
        print(f"code_{index} = {code}")
        print(f"ideal_{index} = {ideal_code(level, lsb)}")
    print(f"cpu_s = {sum(cpu for _, cpu in results):.1f}")


if __name__ == "__main__":
    run_bench(main, "levels")
