#!/usr/bin/env python3
"""Plot the regulated output over a few bursts, from regulation bench folders."""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from globoost.waveforms import read_table, signal  # noqa: E402

# a window late in the run, clear of the start from .ic
START = 6e-6
STOP = 10e-6


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: plot_ripple.py OUTPUT.png RUN_FOLDER...")
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)

    # one trace per run folder
    for folder in sys.argv[2:]:
        signals = read_table(os.path.join(folder, "regulation.txt"))
        time = signal(signals, "time")
        inside = (time >= START) & (time <= STOP)
        axes.plot(time[inside] * 1e6, signal(signals, "vout")[inside], linewidth=0.8,
                  label=os.path.basename(folder.rstrip("/")))
        print(f"plotted {folder}")

    axes.set_xlabel("time (us)")
    axes.set_ylabel("VOUT (V)")
    axes.set_title("Regulated output at 60 uA, 470 pF (extracted pump core)")
    axes.legend(fontsize=8, loc="lower right")
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(sys.argv[1])
    print(f"wrote {sys.argv[1]}")


if __name__ == "__main__":
    main()
