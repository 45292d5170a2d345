#!/usr/bin/env python3
"""Load-line and supply sweeps of the pump model at the four corners."""
import argparse
import csv
import os
import subprocess
import sys
import textwrap
import time as clock

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from globoost import model, model_bench  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
LOADS = np.linspace(0, 120e-6, 49)
SUPPLIES = np.linspace(1.6, 1.95, 36)
CHECKS = [("tt", 1.8, 120e-6), ("tt", 1.6, 60e-6)]


def run_folder(output, corner):
    return os.path.join(output, corner, "spec", "model", f"{corner}_vdd_1.8")


def model_run(config, output, corner, reuse):
    """Run the model bench at one corner, or reuse its folder, and load its parameters."""
    folder = run_folder(output, corner)
    path = os.path.join(folder, model_bench.PARAMETER_FILE)
    if not (reuse and os.path.exists(path)):
        print(f"sweeps: signoff sim {config} model --corner {corner}", flush=True)
        started = clock.time()
        done = subprocess.run(["signoff", "sim", config, "model", "--corner", corner,
                               "--out", os.path.join(output, corner)], cwd=ROOT)
        # a missed row still leaves usable parameters; a failed run leaves none
        if done.returncode != 0 and not os.path.exists(path):
            sys.exit(f"sweeps: the model bench failed at {corner} and wrote no parameters")
        if done.returncode != 0:
            print(f"sweeps: the model bench missed a row at {corner}, sweeping its parameters anyway", flush=True)
        print(f"sweeps: {corner} done in {clock.time() - started:.0f} s", flush=True)
    else:
        print(f"sweeps: reusing {folder}", flush=True)
    return folder, model.load_parameters(path)


def sweep(parameters, corner):
    """Model points over the load line at 1.8 V and over the supply at 60 uA."""
    rows = []
    for kind, points in (("load", [(1.8, load) for load in LOADS]),
                         ("supply", [(vdd, 60e-6) for vdd in SUPPLIES])):
        for vdd, load in points:
            open_loop = model.pump(parameters, vdd, load)
            regulated = model.regulation(parameters, vdd, load)
            rows.append({
                "corner": corner, "sweep": kind, "vdd_v": vdd, "iload_ua": load * 1e6,
                "vout_unregulated_v": open_loop["vout"],
                "efficiency_unregulated_pct": 100 * open_loop["efficiency"],
                "vout_regulated_v": regulated["level"], "ripple_mv": regulated["ripple"] * 1e3,
                "efficiency_regulated_pct": 100 * model.regulated_efficiency(parameters, vdd, load),
                "ceiling_ua": open_loop["ceiling"] * 1e6,
            })
    return rows


def check(folders, output):
    """Two points of the tt curves against the transistor deck of the model bench."""
    results = []
    for corner, vdd, load in CHECKS:
        folder = folders[corner]
        work = os.path.join(output, "checks", f"{corner}_{vdd:g}v_{load * 1e6:.0f}ua")
        os.makedirs(work, exist_ok=True)
        os.environ["SPICE_USERINIT_DIR"] = os.path.join(output, corner, "spice")
        print(f"sweeps: transistors at {corner}, {vdd} V, {load * 1e6:.0f} uA", flush=True)
        try:
            measured = model_bench.transistor_output(work, os.path.join(folder, "header.spice"),
                                                     os.path.join(folder, "cells.spice"), vdd, load)
        except model_bench.BenchError as error:
            sys.exit(f"sweeps: {error}")
        if not measured["settled"]:
            sys.exit(f"sweeps: the transistor run in {work} did not settle "
                     f"({measured['drift'] * 1e3:.2f} mV over its last microsecond)")
        predicted = model.pump(model.load_parameters(os.path.join(folder, model_bench.PARAMETER_FILE)), vdd, load)
        difference = predicted["vout"] - measured["vout"]
        results.append((corner, vdd, load, predicted["vout"], measured["vout"], difference))
        print(f"check {corner} {vdd} V {load * 1e6:.0f} uA: model {predicted['vout']:.4f} V, "
              f"transistors {measured['vout']:.4f} V, difference {difference * 1e3:+.1f} mV "
              f"({100 * difference / measured['vout']:+.2f} %)", flush=True)
    return results


def source_note(folders):
    names = ", ".join(os.path.relpath(folder, ROOT) for folder in folders.values())
    return textwrap.fill(f"From the model, with parameters from the extracted core in {names}", 120)


def plot_load(rows, folders, path):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.6), dpi=100, sharex=True)
    for corner in folders:
        points = [row for row in rows if row["corner"] == corner and row["sweep"] == "load"]
        load = [row["iload_ua"] for row in points]
        top.plot(load, [row["vout_unregulated_v"] for row in points], linewidth=1, label=f"{corner}, open loop")
        top.plot(load, [row["vout_regulated_v"] for row in points], linewidth=1, linestyle="--",
                 color=top.lines[-1].get_color(), label=f"{corner}, regulated")
        bottom.plot(load, [row["efficiency_unregulated_pct"] for row in points], linewidth=1,
                    label=f"{corner}, open loop")
        bottom.plot(load, [row["efficiency_regulated_pct"] for row in points], linewidth=1, linestyle="--",
                    color=bottom.lines[-1].get_color(), label=f"{corner}, regulated")
    top.set_ylabel("VOUT (V)")
    top.set_title("Output and efficiency against load at VDD 1.8 V (model)")
    bottom.set_ylabel("efficiency (%)")
    bottom.set_xlabel("load current (uA)")
    for axes in (top, bottom):
        axes.grid(linewidth=0.3)
    save(figure, top, folders, path, 0.04)


def save(figure, legend_axes, folders, path, note_height):
    """Legend, the note that names the run folders, and the file."""
    legend_axes.legend(fontsize=6, ncol=2)
    figure.text(0.01, 0.005, source_note(folders), fontsize=5.5)
    figure.tight_layout(rect=(0, note_height, 1, 1))
    figure.savefig(path)
    plt.close(figure)
    print(f"sweeps: wrote {path}")


def plot_supply(rows, folders, path):
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner in folders:
        points = [row for row in rows if row["corner"] == corner and row["sweep"] == "supply"]
        supply = [row["vdd_v"] for row in points]
        axes.plot(supply, [row["vout_unregulated_v"] for row in points], linewidth=1, label=f"{corner}, open loop")
        axes.plot(supply, [row["vout_regulated_v"] for row in points], linewidth=1, linestyle="--",
                  color=axes.lines[-1].get_color(), label=f"{corner}, regulated")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("VOUT (V)")
    axes.set_title("Output against supply at 60 uA (model)")
    axes.grid(linewidth=0.3)
    save(figure, axes, folders, path, 0.07)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?", default=os.path.join(ROOT, "build", "sweeps"))
    parser.add_argument("--config", default="signoff/globoost.toml")
    parser.add_argument("--reuse", action="store_true", help="read run folders that hold a parameter file")
    arguments = parser.parse_args()
    output = os.path.abspath(arguments.output)
    started = clock.time()

    # run or read each corner
    folders, rows = {}, []
    for corner in CORNERS:
        folder, parameters = model_run(arguments.config, output, corner, arguments.reuse)
        folders[corner] = folder

        # sweep the model
        sweep_started = clock.time()
        rows += sweep(parameters, corner)
        print(f"sweeps: {corner} model sweep in {clock.time() - sweep_started:.2f} s", flush=True)

    # write the table and plots
    table = os.path.join(output, "model_sweeps.csv")
    with open(table, "w", newline="") as file:
        writer = csv.DictWriter(file, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"sweeps: wrote {table}")
    plot_load(rows, folders, os.path.join(output, "model_load.png"))
    plot_supply(rows, folders, os.path.join(output, "model_supply.png"))

    # check two points on transistors
    results = check(folders, output)
    with open(os.path.join(output, "model_checks.csv"), "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["corner", "vdd_v", "iload_ua", "vout_model_v", "vout_transistors_v", "difference_mv"])
        for corner, vdd, load, predicted, measured, difference in results:
            writer.writerow([corner, vdd, load * 1e6, f"{predicted:.4f}", f"{measured:.4f}", f"{difference * 1e3:.1f}"])
    print(f"sweeps: finished in {clock.time() - started:.0f} s")


if __name__ == "__main__":
    main()
