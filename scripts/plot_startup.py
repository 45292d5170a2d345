#!/usr/bin/env python3
"""Plot VOUT from enable, one trace per corner, from startup bench folders."""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from globoost.waveforms import read_table, signal  # noqa: E402


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: plot_startup.py OUTPUT.png RUN_FOLDER...")
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)

    # one trace per corner folder
    for folder in sys.argv[2:]:
        signals = read_table(os.path.join(folder, "startup.txt"))
        time = signal(signals, "time") * 1e6
        axes.plot(time, signal(signals, "vout"), linewidth=0.8, label=os.path.basename(folder.rstrip("/")))
        print(f"plotted {folder}")

    axes.axhspan(3.744, 4.056, color="0.9", zorder=0)
    axes.set_xlabel("time (us), EN rises at 1 us")
    axes.set_ylabel("VOUT (V)")
    axes.set_title("Start-up with 470 pF and 60 uA (extracted pump core)")
    axes.legend(fontsize=8, loc="lower right")
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(sys.argv[1])
    print(f"wrote {sys.argv[1]}")


if __name__ == "__main__":
    main()
