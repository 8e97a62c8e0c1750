#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import conversions  # noqa: E402
from measure.bench import BenchError, rename, run_bench  # noqa: E402
from measure.transfer import endpoint_inl  # noqa: E402
from measure.waves import Waves  # noqa: E402

LEVELS = 15


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"corner environment incomplete: {error}") from None
    waves = rename(Waves.read(directory / "transfer.txt"))
    records = conversions.split(waves, vdd)
    if len(records) != LEVELS:
        raise BenchError(f"{len(records)} sample edges, expected {LEVELS}")
    missing = [index for index, record in enumerate(records) if not record.complete]
    if missing:
        raise BenchError(f"levels without a complete conversion: {missing}")
    codes = [record.code for record in records]
    print(f"inl_lsb = {endpoint_inl(codes):g}")
    for index, record in enumerate(records):
        print(f"code_{index} = {record.code}")
        print(f"conversion_{index}_ns = {(record.done - record.sample) * 1e9:.2f}")


if __name__ == "__main__":
    run_bench(main, "transfer")
