#!/usr/bin/env bash
# Route the control logic through the stock OpenROAD flow
set -euo pipefail
trap 'echo "run.sh: FAILED at line $LINENO" >&2' ERR

root=$(cd "$(dirname "$0")/../.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
python_klayout=${PYTHON_EXE:-python3}
work=$root/build/flow
orfs=$work/orfs
results=$orfs/results/sky130hd/globoost_ctrl/base
kit_spice=${PDK_ROOT:?PDK_ROOT must name the kit}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

test -f "$flow_home/Makefile" || { echo "run.sh: no ORFS Makefile under $flow_home"; exit 1; }
test -f "$kit_spice" || { echo "run.sh: no kit SPICE at $kit_spice"; exit 1; }

# start from a clean work folder
rm -rf "$orfs" "$work"/globoost_ctrl*
mkdir -p "$orfs/drc"
start=$(date +%s)

# run synthesis to the final layout
echo "run.sh: ORFS from synthesis to the final layout, one thread, logs in $orfs/logs"
make -C "$orfs" -f "$flow_home/Makefile" \
    FLOW_HOME="$flow_home" WORK_HOME="$orfs" DESIGN_CONFIG="$root/flow/config.mk" \
    synth floorplan place cts route finish "$results/6_final.cdl"

for file in 6_final.v 6_final.gds 6_final.odb 6_final.spef 6_final.cdl; do
    test -s "$results/$file" || { echo "run.sh: the flow wrote no $file"; exit 1; }
done

# copy to fixed paths
cp "$results/6_final.v" "$work/globoost_ctrl.v"
cp "$results/6_final.odb" "$work/globoost_ctrl.odb"
cp "$results/6_final.spef" "$work/globoost_ctrl.spef"

# The flow streams each port as a pin shape only, and Magic does not extract
# pin shapes as metal, so the port labels would float. Draw every pin shape on
# its metal's drawing layer too.
echo "run.sh: drawing the pin shapes as metal"
"$python_klayout" "$root/scripts/flow/draw_pins.py" "$results/6_final.gds" "$work/globoost_ctrl.gds"

# write the LVS netlist with the kit cells it uses
python3 "$root/scripts/flow/cdl.py" "$results/6_final.cdl" "$kit_spice" "$work/globoost_ctrl.spice"

# The platform's DRC deck asks for four threads, so run a copy on one
echo "run.sh: KLayout DRC with the flow's deck on $work/globoost_ctrl.gds"
deck=$orfs/drc/sky130hd_1thread.lydrc
sed 's/^threads([0-9]*)/threads(1)/' "$flow_home/platforms/sky130hd/drc/sky130hd.lydrc" > "$deck"
grep -q '^threads(1)' "$deck" || { echo "run.sh: could not set one DRC thread"; exit 1; }
klayout -b -rd in_gds="$work/globoost_ctrl.gds" -rd report_file="$work/globoost_ctrl_drc.lyrdb" \
    -r "$deck" > "$orfs/logs/drc.log" 2>&1 || { tail -20 "$orfs/logs/drc.log"; echo "run.sh: KLayout DRC failed"; exit 1; }
test -s "$work/globoost_ctrl_drc.lyrdb" || { echo "run.sh: KLayout wrote no DRC report"; exit 1; }

echo "run.sh: routed globoost_ctrl in $(( $(date +%s) - start )) s, products in $work"
