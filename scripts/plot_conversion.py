#!/usr/bin/env python3
"""Plots one conversion of an accuracy run: top-plate residue, CLKC, READY and DONE.

usage: plot_conversion.py WAVES.txt INDEX OUT.png TITLE
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import conversions  # noqa: E402
from measure.bench import rename  # noqa: E402
from measure.waves import Waves  # noqa: E402


def main(path, index, out, title):
    waves = rename(Waves.read(path))
    vdd = max(waves["start"])
    record = conversions.split(waves, vdd)[index]
    start, stop = record.sample - 5e-9, (record.done or record.end) + 10e-9
    points = [position for position, when in enumerate(waves.time) if start <= when <= stop]
    time = [(waves.time[position] - record.sample) * 1e9 for position in points]
    residue = [(waves["topp"][position] - waves["topn"][position]) * 1e3 for position in points]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5),
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(time, residue, color="black", linewidth=1)
    top.set_ylabel("TOPP - TOPN (mV)")
    top.set_yscale("symlog", linthresh=2)
    top.grid(True, linewidth=0.3)
    top.set_title(title, fontsize=10)
    for name, offset, colour in (("clkc", 0, "tab:blue"), ("ready", 2.2, "tab:red"), ("done", 4.6, "tab:green")):
        bottom.plot(time, [waves[name][position] / vdd + offset for position in points],
                    color=colour, linewidth=1, label=name.upper())
    bottom.set_yticks([])
    bottom.set_ylim(-0.3, 6.2)
    bottom.set_xlabel("time after the sample edge (ns)")
    bottom.legend(loc="upper left", fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    main(sys.argv[1], int(sys.argv[2]), sys.argv[3], sys.argv[4])
