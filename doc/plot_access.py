#!/usr/bin/env python3
# ------------------------------------------------------------------
# plot_access.py    read and write cycles of the access bench
# ------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from draintimer import waveform

# cycles 3 to 5 of the access run: read word 63, write it, read it
START, STOP = 34e-9, 62e-9
TRACES = [("v(clk)", "CLK"), ("v(xdt.wl15)", "WL15"), ("v(dout3)", "DOUT3"),
          ("v(xdt.xarr.xc15_15.q)", "cell Q"), ("v(xdt.xarr.xc15_15.qb)", "cell QB")]


def main(table, picture):
    wave = waveform.load(table)
    inside = (wave.time >= START) & (wave.time <= STOP)
    figure, axes = plt.subplots(len(TRACES), 1, sharex=True, figsize=(7, 6))
    for axis, (name, label) in zip(axes, TRACES):
        axis.plot(1e9 * wave.time[inside], wave[name][inside], linewidth=1)
        axis.set_ylabel(label, rotation=0, ha="right", va="center")
        axis.set_ylim(-0.2, 2.0)
        axis.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("time (ns)")
    figure.suptitle("Read, write and read of word 63 at tt, code 1 (extracted column group)")
    figure.tight_layout()
    figure.savefig(picture, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
