#!/usr/bin/env python3
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import conversions, sequence  # noqa: E402
from measure.bench import BenchError, Environment, primed_parts, run_bench  # noqa: E402
from measure.transfer import endpoint_inl  # noqa: E402

COUNT = 15
FIRST = -0.875
STEP = 0.125                  # exactly 64 LSB, so the half-LSB offset keeps every level off a transition
PARTS = 2
SIGNALS = ["v(start)", "v(ready)", "v(outp)", "v(outn)", "v(clkc)", "v(done)"] + \
    [f"v({name})" for name in conversions.CODE_SIGNALS]


def levels(lsb):
    return [FIRST + 0.5 * lsb + index * STEP for index in range(COUNT)]


def convert(env, index, run_levels, primed):
    _, records, _, cpu = sequence.run_records(env, f"part{index}", run_levels, primed, SIGNALS)
    return records, cpu


def main():
    env = Environment.from_env()

    # The levels rise in one staircase. Each part after the first is primed with the level
    # before it, and each converter run holds about 1.4 GB, so the parts run two at a time.
    parts = primed_parts(levels(env.lsb), PARTS)
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda item: convert(env, item[0], *item[1]), enumerate(parts)))
    records = [record for part, _ in results for record in part]
    if len(records) != COUNT:
        raise BenchError(f"{len(records)} conversions, expected {COUNT}")
    missing = [index for index, record in enumerate(records) if not record.complete]
    if missing:
        raise BenchError(f"levels without a complete conversion: {missing}")

    codes = [record.code for record in records]
    print(f"inl_lsb = {endpoint_inl(codes):g}")
    for index, record in enumerate(records):
        print(f"code_{index} = {record.code}")
        print(f"conversion_{index}_ns = {(record.done - record.sample) * 1e9:.2f}")
    print(f"cpu_s = {sum(cpu for _, cpu in results):.1f}")


if __name__ == "__main__":
    run_bench(main, "transfer")
