#!/usr/bin/env python3
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import conversions, sequence, supplies  # noqa: E402
from measure.bench import (FIXTURE, FULL_RATE, LEAD, RANGE_RATE, TOP, BenchError, Environment,  # noqa: E402
                           simulate, run_bench)

LEVEL = 0.9
COUNT = 5                     # power from periods 2 to 5, two conversions of each sign
RATES = {"4msps": FULL_RATE, "2msps": RANGE_RATE}
BLOCKS = ["logic", "comparator", "ready_detector", "switches", "dac_drivers", "reference", "rest"]


def breakdown(env, tag, timing, top, fixture, nets):
    signals = ["v(start)", "v(ready)", "v(outp)", "v(outn)", "v(done)"] + \
        [f"v({name})" for name in conversions.CODE_SIGNALS] + \
        ["i(vdd)", "i(vrefp_source)"] + [f"i({net})" for net in nets]
    levels = sequence.alternating(LEVEL, COUNT)
    stop = LEAD + COUNT * timing.period
    waves, cpu = simulate(env, f"breakdown_{tag}", levels, stop, signals, folder=tag, timing=timing,
                          top=top, fixture=fixture)
    records = conversions.split(waves, env.vdd)
    if len(records) != COUNT or not all(record.complete for record in records):
        raise BenchError(f"{tag}: {sum(record.complete for record in records)} of {COUNT} conversions completed")
    start = LEAD + timing.period
    powers = {net.removeprefix("vdd_"): power
              for net, power in supplies.block_power(waves, nets, env.vdd, start, stop).items()}
    powers["reference"] = -env.vref * waves.average("i:vrefp_source", start, stop)
    powers["rest"] = -env.vdd * waves.average("i:vdd", start, stop)
    return powers, [record.code for record in records], cpu


def rounded(value):
    return f"{round(value, 3) + 0.0:.3f}"     # no -0.000 for a supply that draws nothing


def main():
    env = Environment.from_env()
    env.directory.mkdir(parents=True, exist_ok=True)
    top_text, nets = supplies.split_top(supplies.anchored_includes(TOP.read_text(), TOP.parent))
    top = env.directory / "bukrin_adc_supplies.spice"
    top.write_text(top_text)
    fixture = env.directory / "converter_fixture_supplies.spice"
    fixture.write_text(supplies.split_fixture(FIXTURE.read_text(), nets))
    if sorted(net.removeprefix("vdd_") for net in nets) != sorted(BLOCKS[:5]):
        raise BenchError(f"supply nets {nets} do not match the blocks {BLOCKS[:5]}")

    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {tag: pool.submit(breakdown, env, tag, timing, top, fixture, nets) for tag, timing in RATES.items()}
        results = {tag: run.result() for tag, run in runs.items()}

    for tag, (powers, codes, cpu) in results.items():
        period = RATES[tag].period
        for block in BLOCKS:
            print(f"{block}_{tag}_uw = {rounded(powers[block] * 1e6)}")
            print(f"{block}_{tag}_pj = {rounded(powers[block] * period * 1e12)}")
        total = sum(powers.values())
        print(f"total_{tag}_uw = {rounded(total * 1e6)}")
        print(f"total_{tag}_pj = {rounded(total * period * 1e12)}")
        for index, code in enumerate(codes):
            print(f"code_{tag}_{index} = {code}")
        print(f"cpu_{tag}_s = {cpu:.1f}")


if __name__ == "__main__":
    run_bench(main, "power_breakdown")
