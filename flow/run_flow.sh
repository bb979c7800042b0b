#!/usr/bin/env bash
# Duftank counter through OpenROAD
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
: "${PYTHON_EXE:=$(command -v python3)}"
export FLOW_HOME PDK_ROOT PYTHON_EXE

project=$(pwd)
work=build/flow
results=$work/results/sky130hd/duftank_counter/base
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"

# Run the stock flow from the work folder, so that nothing is written under FLOW_HOME
# The flow's make runs serially and without the jobserver of a make -j that called this
# script: under make -j6 its stages raced and it stopped with no rule for 2_1_floorplan.sdc.
echo "flow: running ORFS on rtl/duftank_counter.sv, log in $work/flow.log"
if ! (cd "$work" && /usr/bin/time -f "%U %S %e" -o cpu.txt \
        env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
        make -j1 -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$project/flow/config.mk" \
        WORK_HOME="$project/$work" finish > flow.log 2>&1); then
    tail -n 40 "$work/flow.log"
    echo "flow: ORFS failed" >&2
    exit 1
fi
read -r user system wall < "$work/cpu.txt"
echo "flow: ORFS done in $wall s, $user s user CPU and $system s system CPU"

# Convert the routed netlist to transistors for checks by hand
tclsh flow/netlist_to_spice.tcl "$results/6_final_pg.v" "$cells" "$results/6_final.spef" \
    "$work/duftank_counter.spice"

# Counter power from OpenSTA, as supply currents for the power benches
# Each corner has a session of its own, because report_power gives zeros after its first call
# in a session once a global activity is set.
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in typical:tt_025C_1v80 leakage:ff_100C_1v95; do
    name=${corner%%:*}
    echo "flow: counter power at sky130_fd_sc_hd__${corner#*:}"
    COUNTER_RESULTS="$results" COUNTER_LIBERTY="$liberty/sky130_fd_sc_hd__${corner#*:}.lib" \
        COUNTER_REPORT="$work/counter_power_$name.rpt" \
        openroad -no_init -threads 1 -exit flow/counter_power.tcl > "$work/counter_power_$name.log" 2>&1 \
        || { cat "$work/counter_power_$name.log"; echo "flow: power analysis failed" >&2; exit 1; }
done
tclsh flow/power_spice.tcl "$work/counter_power_typical.rpt" 1.80 \
    "$work/counter_power_leakage.rpt" 1.95 "$work/duftank_counter_power.spice"
