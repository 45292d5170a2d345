"""Logic bench of the globoost control logic."""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "globoost_ctrl.sv"
NETLIST = ROOT / "build" / "flow" / "globoost_ctrl.v"
BENCHES = [
    ("bench", ROOT / "rtl" / "tb" / "globoost_ctrl_tb.sv", "failures"),
    ("reset", ROOT / "rtl" / "tb" / "globoost_ctrl_reset_tb.sv", "unknown_outputs"),
]
MINUTES = 10


class BenchError(Exception):
    pass


def cell_models():
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set, so the cell models of the gate netlist can't be found")
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for path in models:
        if not path.is_file():
            raise BenchError(f"the cell model {path} is missing")
    return models


def gate_sources(netlist):
    """Netlist, cell models and defines for a gate-level run."""
    if not netlist.is_file():
        raise BenchError(f"the gate netlist {netlist} is missing; run the logic flow first")
    text = netlist.read_text(errors="replace")
    if not re.search(r"(?m)^\s*module\s+globoost_ctrl\b", text):
        raise BenchError(f"{netlist} has no module globoost_ctrl")
    if not re.search(r"\bsky130_fd_sc_hd__\w+\s", text) or re.search(r"\balways", text):
        raise BenchError(f"{netlist} is not a netlist of sky130_fd_sc_hd cells")

    # Zero-delay gates and a 1 ns clock-to-output keep every output settled
    # well inside the bench's 15 ns settling time.
    defines = ["FUNCTIONAL", "UNIT_DELAY=#1"]
    if ".VPWR(" in text:
        defines.append("USE_POWER_PINS")
    return [netlist, *cell_models()], defines


def tool(name):
    found = shutil.which(name) or shutil.which(name, path="/usr/local/bin")
    if not found:
        raise BenchError(f"{name} is not installed")
    return found


def run(command, log, label):
    try:
        done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              errors="replace", timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{label} did not end within {MINUTES} minutes") from None
    log.write_text(done.stdout)
    return done


def simulate(view, bench, testbench, figure, sources, defines, folder, plusargs):
    """Compile and run one testbench on one view, and return its figure."""
    label = f"{view} {bench}"
    image = folder / f"{view}_{bench}.vvp"
    command = [tool("iverilog"), "-g2012", "-o", str(image), *[f"-D{define}" for define in defines],
               str(testbench), *map(str, sources)]
    print(f"{label}: compiling {testbench.relative_to(ROOT)}", flush=True)
    done = run(command, folder / f"{view}_{bench}_compile.log", label)
    if done.returncode != 0 or not image.is_file():
        print(done.stdout.rstrip(), flush=True)
        raise BenchError(f"{label} does not compile (exit {done.returncode})")

    # Prefix every line of the simulation so that no bare "name = value" is
    # taken for a figure before the totals.
    print(f"{label}: simulating", flush=True)
    started = time.monotonic()
    done = run([tool("vvp"), "-n", str(image), *plusargs], folder / f"{view}_{bench}.log", label)
    for line in done.stdout.rstrip().split("\n"):
        print(f"{label}: {line}", flush=True)
    if done.returncode != 0:
        raise BenchError(f"{label} simulation exited with {done.returncode}")
    found = re.findall(rf"(?m)^{figure} = (\d+)\s*$", done.stdout)
    if len(found) != 1:
        raise BenchError(f"{label} printed {len(found)} lines '{figure} = N', not one")
    print(f"{label}: {figure} {found[0]} in {time.monotonic() - started:.1f} s", flush=True)
    return int(found[0])


def main():
    parser = argparse.ArgumentParser(prog="python3 -m globoost.logic_bench",
                                     description="Run the logic bench and the reset test on the RTL and the gate netlist.")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="gate netlist (default: %(default)s)")
    parser.add_argument("--seed", type=int, help="seed of the random sequences (default: the bench's own)")
    options = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench")
    folder.mkdir(parents=True, exist_ok=True)
    plusargs = [] if options.seed is None else [f"+seed={options.seed}"]
    started = time.monotonic()
    print(f"logic bench: working in {folder}", flush=True)

    totals = {figure: 0 for _, _, figure in BENCHES}
    try:
        netlist = options.netlist.resolve()
        views = [("rtl", [RTL], []), ("gate", *gate_sources(netlist))]
        print(f"logic bench: gate netlist {netlist}", flush=True)
        for view, sources, defines in views:
            for bench, testbench, figure in BENCHES:
                totals[figure] += simulate(view, bench, testbench, figure, sources, defines, folder, plusargs)
    except BenchError as error:
        sys.exit(f"logic bench failed: {error}")

    print(f"logic bench: done in {time.monotonic() - started:.1f} s", flush=True)
    for figure, total in totals.items():
        print(f"{figure} = {total}")


if __name__ == "__main__":
    main()
