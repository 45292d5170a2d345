#!/usr/bin/env python3
"""Plot VOUT from whole-circuit run folders: start-up from enable after power-up, or regulation at 60 uA."""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from globoost.figures import rising_edges  # noqa: E402
from globoost.waveforms import read_table, signal  # noqa: E402

# per kind: waveform file, window in us (None for the whole run), axis label, title
KINDS = {
    "startup": ("startup.txt", None, "time from EN rising (us)",
                "Power-up and start-up, 470 pF, 60 uA (extracted pump core)"),
    # a window late in the run, clear of the start from .ic
    "ripple": ("regulation.txt", (6, 10), "time (us)",
               "Regulated output at 60 uA, 470 pF (extracted pump core)"),
}


def main():
    if len(sys.argv) < 4 or sys.argv[1] not in KINDS:
        sys.exit("usage: plot_runs.py startup|ripple OUTPUT.png RUN_FOLDER...")
    waveform, window, xlabel, title = KINDS[sys.argv[1]]
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)

    # one trace per run folder
    for folder in sys.argv[3:]:
        signals = read_table(os.path.join(folder, waveform))
        time = signal(signals, "time") * 1e6
        vout = signal(signals, "vout")
        if sys.argv[1] == "startup":
            # time from the EN edge at half the supply, as the settling figure is timed
            vdd = signal(signals, "vdd")[-1]
            time = time - rising_edges(time, signal(signals, "en"), vdd / 2)[0]
        if window:
            inside = (time >= window[0]) & (time <= window[1])
            time, vout = time[inside], vout[inside]
        axes.plot(time, vout, linewidth=0.8, label=os.path.basename(folder.rstrip("/")))
        print(f"plotted {folder}")

    if sys.argv[1] == "startup":
        axes.axhspan(3.744, 4.056, color="0.9", zorder=0)
    axes.set_xlabel(xlabel)
    axes.set_ylabel("VOUT (V)")
    axes.set_title(title)
    axes.legend(fontsize=8, loc="lower right")
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(sys.argv[2])
    print(f"wrote {sys.argv[2]}")


if __name__ == "__main__":
    main()
