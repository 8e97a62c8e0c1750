#!/usr/bin/env python3
"""Plots the transfer bench's codes against their levels, and each code's distance from the
end-point line, from the bench's printed figures.

usage: plot_transfer.py LOG OUT.png TITLE
"""
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LEVELS = 15
LSB = 2.0 / 1024
CODE_LINE = re.compile(r"^\s*code_(\d+)\s*=\s*(\d+)\s*$")


def read_codes(path):
    codes = {}
    for line in open(path):
        match = CODE_LINE.match(line)
        if match:
            codes[int(match.group(1))] = int(match.group(2))
    if sorted(codes) != list(range(LEVELS)):
        raise SystemExit(f"plot_transfer: {path} lacks codes of some of the {LEVELS} levels")
    return [codes[index] for index in range(LEVELS)]


def main(path, out, title):
    codes = read_codes(path)
    levels = [-0.875 + 0.5 * LSB + 0.125 * index for index in range(LEVELS)]
    first, last = codes[0], codes[-1]
    line = [first + (last - first) * index / (LEVELS - 1) for index in range(LEVELS)]
    ideal = [512 + level / LSB for level in levels]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5),
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(levels, ideal, color="0.7", linewidth=1, label="ideal")
    top.plot(levels, codes, "o", markersize=4, label="converter")
    top.set_ylabel("CODE")
    top.legend(loc="upper left")
    top.set_title(title, fontsize=10)
    bottom.plot(levels, [code - fit for code, fit in zip(codes, line)], "o-", markersize=4)
    bottom.axhline(0, color="0.7", linewidth=1)
    bottom.set_ylabel("from end-point line (LSB)")
    bottom.set_xlabel("differential input (V)")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_transfer.py LOG OUT.png TITLE")
    main(*sys.argv[1:])
