#!/usr/bin/env python3
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import model  # noqa: E402
from measure.bench import SAMPLE, BenchError, Environment, converter_deck, probe_list, rename, run_bench, run_ngspice  # noqa: E402
from measure.characterise import measure_blocks, measure_in_converter_order, mismatch_deck, parameters  # noqa: E402
from measure.search import bisect_transition  # noqa: E402
from measure.waves import Waves  # noqa: E402

NOISE_OVERRIDE = "BUKRIN_COMPARATOR_NOISE_V"
OFFSET_PATH = "BUKRIN_OFFSET_PATH"
MISMATCH_SEED = 1
NOISE_SEED = 1
CYCLES = 1947
POINTS = 4096

# 2.0 MS/s: 1949 is the prime number of cycles nearest 0.95 MHz in 4096 points.
RANGE_CLOCK = model.Clock(500e-9, 250e-9)
RANGE_CYCLES = 1949

# The accuracy bench's mid-scale search.
SEARCH_LOW_LSB = -8.05
SEARCH_HIGH_LSB = 7.95
SEARCH_RESOLUTION_LSB = 0.1


def noise_override():
    text = os.environ.get(NOISE_OVERRIDE)
    if text is None:
        return None
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{NOISE_OVERRIDE} is not a number: {text!r}") from None
    if not math.isfinite(value) or value < 0:
        raise BenchError(f"{NOISE_OVERRIDE} is {value}")
    return value


def offset_path_wanted():
    text = os.environ.get(OFFSET_PATH, "0")
    if text not in ("0", "1"):
        raise BenchError(f"{OFFSET_PATH} is {text!r}, not 0 or 1")
    return text == "1"


def seeded_converter(env, name, level, signals):
    """One period of the converter with the mismatch draw of MISMATCH_SEED, as signoff draws its
    sample of that number."""
    directory = env.directory / "offset_path"
    text = converter_deck(env, name, [level], SAMPLE + 30e-9, probe_list(signals), f"{name}.txt")
    run_ngspice(mismatch_deck(text, env.header, MISMATCH_SEED), name, directory)
    return rename(Waves.read(directory / f"{name}.txt"))


def seeded_first_decision(env, level, index):
    waves = seeded_converter(env, f"search{index:02d}", level, ["v(start)", "v(ready)", "v(outp)", "v(outn)"])
    ready = waves.crossings("ready", env.vdd / 2, "rise", SAMPLE)
    if not ready:
        raise BenchError(f"no first decision at {level * 1e3:.4f} mV")
    return int(waves.value_at("outp", ready[0]) > waves.value_at("outn", ready[0]))


def seeded_held_difference(env):
    """The converter's held top-plate difference with both inputs at the common mode, just before
    its first decision clock, which is its switches' offset."""
    waves = seeded_converter(env, "held", 0.0, ["v(start)", "v(clkc)", "v(topp)", "v(topn)"])
    clock = waves.crossings("clkc", env.vdd / 2, "rise", SAMPLE)
    if not clock:
        raise BenchError("no decision clock in the held run")
    moment = clock[0] - 0.1e-9
    return waves.value_at("topp", moment) - waves.value_at("topn", moment)


def offset_path(env, measured, conditions):
    """Mid-scale transitions of the seed-1 converter and of the model whose offsets come from the
    offset and weights decks with the converter's seed-1 draw, by one bisection each."""
    lsb = env.lsb
    figures, _ = measure_in_converter_order(env, env.directory / "offset_path_blocks", MISMATCH_SEED)
    params = parameters({**measured.figures, **figures})
    bracket = (SEARCH_LOW_LSB * lsb, SEARCH_HIGH_LSB * lsb, SEARCH_RESOLUTION_LSB * lsb)
    low_end, high_end = bisect_transition(lambda level, index: seeded_first_decision(env, level, index), *bracket)
    transistors = (low_end + high_end) / 2
    modelled = model.mid_scale_transition(params, *bracket, env.directory / "offset_path_model", NOISE_SEED,
                                          conditions)
    block_order = model.mid_scale_transition(measured.parameters, *bracket, env.directory / "offset_path_block_model",
                                             NOISE_SEED, conditions)
    held = seeded_held_difference(env)
    print(f"offset_path_comparator_offset_mv = {params['comparator_offset_v'] * 1e3:.4f}")
    print(f"offset_path_switch_offset_mv = {params['switch_offset_v'] * 1e3:.4f}")
    print(f"offset_path_converter_held_mv = {held * 1e3:.4f}")
    print(f"offset_path_transistor_uv = {transistors * 1e6:.2f}")
    print(f"offset_path_model_uv = {modelled * 1e6:.2f}")
    print(f"offset_path_block_order_model_uv = {block_order * 1e6:.2f}")
    print(f"offset_path_signed_lsb = {(modelled - transistors) / lsb:.3f}")
    print(f"offset_path_lsb = {abs(modelled - transistors) / lsb:.3f}")


def main():
    env = Environment.from_env()
    conditions = model.Conditions.from_environment(env)
    override = noise_override()
    with_offset_path = offset_path_wanted()

    # BLOCK FIGURES
    measured = measure_blocks(env, env.directory / "characterise", mismatch_seed=MISMATCH_SEED)
    params = measured.parameters
    for key in model.KEYS:
        if key not in params:
            raise BenchError(f"the characterisation gave no {key}")
        print(f"param_{key} = {params[key]:.6g}")
    if override is not None:
        print(f"comparator noise {params['comparator_noise_v']:.6g} V replaced by {override:.6g} V "
              f"from {NOISE_OVERRIDE}")
        params = dict(params, comparator_noise_v=override)
    print(f"model_comparator_noise_v = {params['comparator_noise_v']:.6g}")

    # SINES THROUGH THE MODEL
    # 4.0 MS/s and 2.0 MS/s from the same block figures, side by side.
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=2) as pool:
        full = pool.submit(model.sine_codes, params, env.directory / "model", NOISE_SEED, cycles=CYCLES,
                           points=POINTS, conditions=conditions)
        half = pool.submit(model.sine_codes, params, env.directory / "model_range", NOISE_SEED,
                           cycles=RANGE_CYCLES, points=POINTS, conditions=conditions, clock=RANGE_CLOCK)
        records = {"sndr_db": (full.result(), CYCLES), "sndr_range_db": (half.result(), RANGE_CYCLES)}
    run_time = time.monotonic() - start
    for name, (codes, cycles) in records.items():
        missing = sum(1 for code in codes if code is None)
        if missing:
            raise BenchError(f"{missing} of {POINTS} sine conversions for {name} raised no DONE")
    sndr = model.sndr_db(records["sndr_db"][0], cycles=CYCLES)
    sndr_range = model.sndr_db(records["sndr_range_db"][0], cycles=RANGE_CYCLES)
    print(f"sndr_db = {sndr:.3f}")
    print(f"enob = {model.enob(sndr):.3f}")
    print(f"sndr_range_db = {sndr_range:.3f}")
    print(f"enob_range = {model.enob(sndr_range):.3f}")
    print(f"model_run_s = {run_time:.1f}")

    # OFFSET PATH
    if with_offset_path:
        offset_path(env, measured, conditions)


if __name__ == "__main__":
    run_bench(main, "model")
