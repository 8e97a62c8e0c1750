#!/usr/bin/env python3
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import conversions  # noqa: E402
from measure.conversions import deciding_index  # noqa: E402
from measure.bench import LEAD, PERIOD, SAMPLE, BenchError, Environment, simulate, run_bench  # noqa: E402
from measure.search import bisect_transition  # noqa: E402

TRANSITIONS = [128, 256, 512, 768]
BIT_TIME = 12e-9                       # CLKC period allowed in a simulation window, twice the tt value
SIGNALS = ["v(start)", "v(ready)", "v(outp)", "v(outn)", "v(clkc)", "v(done)", "v(test_out)",
           "v(topp)", "v(topn)"]


class Hold:
    """Runs for one transition, in a folder of their own."""

    def __init__(self, env, code):
        self.env = env
        self.folder = f"code{code}"
        self.cpu = 0.0
        self.runs = 0
        self.done_after = []

    def normal(self, code, level, tag):
        index = deciding_index(code)
        stop = SAMPLE + (index + 1) * BIT_TIME + 10e-9
        waves, cpu = simulate(self.env, f"normal{code}_{tag}", [level], stop, SIGNALS, folder=self.folder)
        self.cpu += cpu
        self.runs += 1
        half = self.env.vdd / 2
        ready = waves.crossings("ready", half, "rise", SAMPLE)
        clkc = waves.crossings("clkc", half, "rise", SAMPLE)
        if len(ready) <= index or len(clkc) <= index:
            raise BenchError(f"normal mode, code {code}: {len(ready)} decisions by {stop * 1e9:.0f} ns")
        decisions = [int(waves.value_at("outp", when) > waves.value_at("outn", when)) for when in ready]
        upper = [(code >> (9 - position)) & 1 for position in range(index)]
        if decisions[:index] != upper:
            raise BenchError(f"normal mode, code {code}: earlier decisions {decisions[:index]} left the bracket")
        return decisions[index], waves, clkc[index]

    def convert(self, code, level):
        waves, cpu = simulate(self.env, f"convert{code}", [level], LEAD + PERIOD - 5e-9,
                              SIGNALS[:6] + [f"v({name})" for name in conversions.CODE_SIGNALS],
                              folder=self.folder)
        self.cpu += cpu
        self.runs += 1
        records = conversions.split(waves, self.env.vdd)
        if len(records) != 1 or not records[0].complete:
            raise BenchError(f"normal conversion near code {code} did not complete")
        return records[0].code

    def test(self, code, level, tag, stop=SAMPLE + 25e-9):
        waves, cpu = simulate(self.env, f"test{code}_{tag}", [level], stop, SIGNALS, test_code=code,
                              folder=self.folder)
        self.cpu += cpu
        self.runs += 1
        half = self.env.vdd / 2
        ready = waves.crossings("ready", half, "rise", SAMPLE)
        clkc = waves.crossings("clkc", half, "rise", SAMPLE)
        done = waves.crossings("done", half, "rise", SAMPLE)
        if len(ready) != 1 or len(clkc) != 1 or not done:
            raise BenchError(f"test mode, code {code}: {len(ready)} firings, {len(done)} DONE edges")
        self.done_after.append(conversions.done_after_result(conversions.split(waves, self.env.vdd, read_code=False)))
        return int(waves.value_at("test_out", waves.time[-1]) > half), waves, clkc[0]


def difference(waves, when):
    return waves.value_at("topp", when) - waves.value_at("topn", when)


def transition(env, code):
    """Finds one transition in both modes and returns its figure lines, its gap and its runs."""
    lsb = env.lsb
    hold = Hold(env, code)
    lines = []
    ideal = (code - 512) * lsb

    # BRACKETS
    # A normal conversion at the ideal level shows how far gain and offset move the
    # transition; both searches start from there, 2 LSB either side.
    converted = hold.convert(code, ideal)
    centre = ideal + (code - converted - 0.5) * lsb
    lines.append(f"start_{code} = {converted}")
    normal = bisect_transition(lambda level, index: hold.normal(code, level, index)[0],
                               centre - 2 * lsb, centre + 2 * lsb, 0.25 * lsb)
    test = bisect_transition(lambda level, index: hold.test(code, level, index)[0],
                             centre - 2 * lsb, centre + 2 * lsb, 0.25 * lsb)
    normal_level = sum(normal) / 2
    test_level = sum(test) / 2
    gap = abs(normal_level - test_level) / lsb
    lines.append(f"normal_{code}_lsb = {(normal_level - ideal) / lsb:.3f}")
    lines.append(f"test_{code}_lsb = {(test_level - ideal) / lsb:.3f}")
    lines.append(f"diff_{code}_lsb = {gap:.3f}")

    # TOP PLATES AT THE DECIDING EDGE
    # At 512 no capacitor switches, so there is nothing to settle.
    if code != 512:
        _, test_waves, test_edge = hold.test(code, normal_level, "edge", stop=SAMPLE + 80e-9)
        settled = difference(test_waves, test_waves.time[-1])
        _, normal_waves, normal_edge = hold.normal(code, normal_level, "edge")
        lines.append(f"edge_test_{code}_lsb = {abs(difference(test_waves, test_edge) - settled) / lsb:.3f}")
        lines.append(f"edge_normal_{code}_lsb = {abs(difference(normal_waves, normal_edge) - settled) / lsb:.3f}")
    return lines, gap, hold


def main():
    env = Environment.from_env()

    # Transitions share nothing, but each converter run holds about 1.4 GB, so two are searched
    # side by side while the accuracy bench runs its own at every corner.
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda code: transition(env, code), TRANSITIONS))
    for lines, _, _ in results:
        print("\n".join(lines))
    print(f"max_diff_lsb = {max(gap for _, gap, _ in results):.3f}")
    done_after = [time for _, _, hold in results for time in hold.done_after if time is not None]
    if done_after:
        print(f"done_after_result_ns = {min(done_after) * 1e9:.3f}")
    print(f"runs = {sum(hold.runs for _, _, hold in results)}")
    print(f"cpu_s = {sum(hold.cpu for _, _, hold in results):.1f}")


if __name__ == "__main__":
    run_bench(main, "dac_hold")
