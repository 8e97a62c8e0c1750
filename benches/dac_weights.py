#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import dac  # noqa: E402
from measure.bench import BenchError, run_bench  # noqa: E402


def main():
    try:
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    except KeyError:
        raise BenchError("SIGNOFF_DIR is not set") from None
    try:
        text = log.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {log}: {error}") from None
    weights_p, weights_n = dac.read_steps(text)
    print(f"dnl_lsb = {dac.worst_dnl(weights_p, weights_n):.4f}")
    print(f"msb_ratio = {(weights_p[8] + weights_n[8]) / (2 * 256.0):.5f}")


if __name__ == "__main__":
    run_bench(main, "dac_weights")
