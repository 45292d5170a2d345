"""Routed control logic timing: python3 -m globoost.flow."""
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "build" / "flow"
ORFS_LOGS = FLOW / "orfs" / "logs" / "sky130hd" / "globoost_ctrl" / "base"
SDC = ROOT / "flow" / "constraint.sdc"
DESIGN = "globoost_ctrl"

LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

DERATE_LATE = 1.05
DERATE_EARLY = 0.95

STA_SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}
link_design {design}
read_sdc {sdc}
set_propagated_clock [all_clocks]
set_timing_derate -late {late}
set_timing_derate -early {early}
read_spef {spef}

puts "@@ floating"
foreach pin [get_pins -of_objects [get_cells *] -filter "direction == output"] {{
    if {{[$pin net] eq "NULL"}} {{ puts [get_full_name $pin] }}
}}
puts "@@ annotation"
report_parasitic_annotation -report_unannotated
puts "@@ check_setup"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "@@ setup_paths"
report_checks -path_delay max -format full_clock_expanded -digits 3 -group_path_count 3
puts "@@ hold_paths"
report_checks -path_delay min -format full_clock_expanded -digits 3 -group_path_count 3
puts "@@ setup_summary"
report_checks -path_delay max -format end -digits 3 -group_path_count 1
puts "@@ hold_summary"
report_checks -path_delay min -format end -digits 3 -group_path_count 1
puts "@@ worst"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "@@ end"
"""


class FlowError(Exception):
    pass


def progress(text):
    print(f"flow: {text}", file=sys.stderr, flush=True)


def need(path):
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"missing or empty: {path}")
    return path


def sections(text):
    """Split an STA log at its @@ markers."""
    found = {}
    name = None
    for line in text.splitlines():
        if line.startswith("@@ "):
            name = line[3:].strip()
            found[name] = []
        elif name is not None:
            found[name].append(line)
    if "end" not in found:
        raise FlowError("the STA log ends early")
    return {key: "\n".join(lines) for key, lines in found.items()}


def worst_slacks(text):
    setup = re.search(r"^worst slack max (\S+)$", text, re.M)
    hold = re.search(r"^worst slack min (\S+)$", text, re.M)
    if not setup or not hold:
        raise FlowError("no worst slack in the STA log")
    return float(setup.group(1)), float(hold.group(1))


def check_annotation(parts):
    """Every driver with a net must carry routed parasitics."""
    floating = set(parts["floating"].split())
    match = re.search(r"Found (\d+) unannotated drivers\.", parts["annotation"])
    if not match:
        raise FlowError("no parasitic annotation report")
    lines = parts["annotation"].splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith("Found") and "unannotated drivers" in line)
    unannotated = set()
    for line in lines[start + 1:]:
        if line.startswith("Found"):
            break
        unannotated.add(line.strip())
    missing = unannotated - floating
    if missing:
        raise FlowError(f"drivers without parasitics: {' '.join(sorted(missing))}")
    partial = re.search(r"Found (\d+) partially unannotated drivers\.", parts["annotation"])
    if not partial or int(partial.group(1)) != 0:
        raise FlowError("partially annotated drivers in the SPEF")


def check_constraints(parts):
    problems = [line for line in parts["check_setup"].splitlines() if line.strip()]
    if problems:
        raise FlowError("check_setup: " + "; ".join(problems[:5]))


def time_corner(corner, netlist, spef, work):
    liberty = need(Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / LIBERTY[corner])
    script = work / f"sta_{corner}.tcl"
    log = work / f"sta_{corner}.log"
    script.write_text(STA_SCRIPT.format(liberty=liberty, netlist=netlist, design=DESIGN, sdc=SDC,
                                        late=DERATE_LATE, early=DERATE_EARLY, spef=spef))
    progress(f"timing the {corner} corner ({liberty.name}), log in {log}")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, cwd=work)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"sta exited {result.returncode} at the {corner} corner, see {log}")
    # A warning can mean a constraint that matched nothing, so treat it as an error
    if re.search(r"^(Error|Warning|\[ERROR|\[WARNING)", result.stdout + result.stderr, re.M | re.I):
        raise FlowError(f"sta reported an error or warning at the {corner} corner, see {log}")

    parts = sections(result.stdout)
    check_annotation(parts)
    check_constraints(parts)
    setup, hold = worst_slacks(parts["worst"])
    progress(f"{corner}: worst setup slack {setup:.3f} ns, worst hold slack {hold:.3f} ns")
    for kind in ("setup", "hold"):
        for line in parts[f"{kind}_summary"].splitlines():
            if re.search(r"\s-?\d+\.\d+\s+\((MET|VIOLATED)\)", line):
                progress(f"{corner} {kind}: {line.strip()}")
    return setup, hold


def router_violations():
    """Violations left by the detailed router, and antenna violations after its repair."""
    log = need(ORFS_LOGS / "5_2_route.log").read_text()
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("no violation count in the detailed router's log")
    metrics = json.loads(need(ORFS_LOGS / "5_2_route.json").read_text())
    key = "detailedroute__route__drc_errors"
    if key not in metrics or int(metrics[key]) != int(counts[-1]):
        raise FlowError("the router's log and metrics disagree on its violations")
    antenna = metrics.get("detailedroute__antenna__violating__nets")
    if antenna is None:
        raise FlowError("no antenna count in the router's metrics")
    progress(f"detailed router: {counts[-1]} violations, {antenna} nets with antenna violations")
    return int(counts[-1]) + int(antenna)


def klayout_violations():
    """Markers of the flow's KLayout deck on the delivered GDS."""
    database = need(FLOW / f"{DESIGN}_drc.lyrdb").read_text()
    if "<categories>" not in database or "<category>" not in database:
        raise FlowError("the KLayout DRC database holds no rules")
    count = len(re.findall(r"<item>", database))
    progress(f"KLayout DRC (flow deck, back end and grid rules): {count} markers")
    return count


def main():
    started = time.time()
    work = Path(os.environ.get("SIGNOFF_DIR") or FLOW / "timing")
    work.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")

    netlist = need(FLOW / f"{DESIGN}.v")
    spef = need(FLOW / f"{DESIGN}.spef")
    need(FLOW / f"{DESIGN}.odb")
    need(FLOW / f"{DESIGN}.gds")
    need(SDC)
    progress(f"routed netlist {netlist}, parasitics from the flow's OpenRCX in {spef}")

    slacks = [time_corner(corner, netlist, spef, work) for corner in LIBERTY]
    violations = router_violations() + klayout_violations()

    print(f"setup_slack_ns = {min(setup for setup, _ in slacks):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks):.4f}")
    print(f"route_violations = {violations}")
    progress(f"done in {time.time() - started:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"flow: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
