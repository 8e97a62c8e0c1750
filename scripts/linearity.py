#!/usr/bin/env python3
"""DNL and INL over every code of the model with the DAC weights of the dac_weights bench's
nominal run and mismatch samples, and the end-point deviation that the transfer bench's 15
levels read from quantization alone.

usage: linearity.py DAC_WEIGHTS_FOLDER OUT.png
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import dac, linearity  # noqa: E402
from measure.transfer import endpoint_inl  # noqa: E402

SAMPLES = 30
VREF = 1.0
LSB = 2 * VREF / 1024
TRANSFER_LEVELS = [-0.875 + 0.5 * LSB + index * 0.125 for index in range(15)]


def weights(folder):
    log = folder / "run.log"
    try:
        return dac.read_steps(log.read_text())
    except OSError as error:
        raise SystemExit(f"linearity: cannot read {log}: {error}") from None


def main(folder, out):
    folder = Path(folder)
    runs = {"nominal": folder / "tt"}
    runs.update({f"sample {index}": folder / f"tt_sample_{index}" for index in range(1, SAMPLES + 1)})
    results = {}
    for name, run in runs.items():
        dnl, inl = linearity.dnl_inl(*weights(run))
        results[name] = (dnl, inl)
        print(f"{name}: dnl {linearity.worst(dnl):+.4f} LSB, inl {linearity.worst(inl):+.4f} LSB")

    samples = [name for name in results if name != "nominal"]
    worst_dnl = max(samples, key=lambda name: abs(linearity.worst(results[name][0])))
    worst_inl = max(samples, key=lambda name: abs(linearity.worst(results[name][1])))
    print(f"nominal_dnl_lsb = {abs(linearity.worst(results['nominal'][0])):.4f}")
    print(f"nominal_inl_lsb = {abs(linearity.worst(results['nominal'][1])):.4f}")
    print(f"worst_dnl_lsb = {abs(linearity.worst(results[worst_dnl][0])):.4f} ({worst_dnl})")
    print(f"worst_inl_lsb = {abs(linearity.worst(results[worst_inl][1])):.4f} ({worst_inl})")

    # TRANSFER LEVELS
    # The transfer bench's 15 DC levels through the nominal weights, without noise or offset,
    # then with every transition moved by an offset from -0.5 to +0.5 LSB.
    nominal = weights(runs["nominal"])
    codes = linearity.dc_codes(*nominal, TRANSFER_LEVELS, LSB)
    print(f"transfer_codes = {' '.join(str(code) for code in codes)}")
    print(f"transfer_quantised_inl_lsb = {endpoint_inl(codes):.4f}")
    shifted = [endpoint_inl(linearity.dc_codes(*nominal, TRANSFER_LEVELS, LSB, (index / 200 - 0.5) * LSB))
               for index in range(201)]
    print(f"transfer_quantised_inl_least_lsb = {min(shifted):.4f}")
    print(f"transfer_quantised_inl_most_lsb = {max(shifted):.4f}")

    # PLOT
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5))
    for name, style in ((worst_inl, "-"), ("nominal", "-")):
        dnl, inl = results[name]
        upper.plot(range(1, len(dnl) + 1), dnl, style, linewidth=0.7, label=name)
        lower.plot(range(1, len(inl) + 1), inl, style, linewidth=0.7, label=name)
    upper.set_ylabel("DNL (LSB)")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    upper.legend(loc="upper right", fontsize=8)
    upper.grid(alpha=0.3)
    lower.grid(alpha=0.3)
    figure.suptitle("Model DNL and INL at tt from measured DAC weights", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__.strip())
    main(*sys.argv[1:])
