#!/usr/bin/env bash
# The sequencer through the kit's stock OpenROAD flow (OpenROAD-flow-scripts,
# $FLOW_HOME, platform sky130hd): floorplan, placement, clock tree, global and
# detailed routing with antenna repair, fill, and the final report (OpenRCX
# extraction to SPEF, the routed netlist, the GDS); then the routed netlist
# with every cell, physical ones too, for the SPICE netlist
# (build/flow/drosq_seq_routed.v; the flow's own 6_final.v leaves out antenna
# diodes and decaps with the fill). Everything it writes goes to build/flow
# (WORK_HOME), which it empties first; the flow's own output goes to
# build/flow/flow.log. Called by `make flow`, after Yosys has written
# build/seq/drosq_seq.v.
#
#   flow/run.sh            runs every step that is out of date
#   NUM_CORES=1 flow/run.sh
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
cd "$root"

: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow/run.sh: no Makefile in FLOW_HOME=$FLOW_HOME" >&2; exit 1; }
[ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || { echo "flow/run.sh: no sky130_fd_sc_hd under PDK_ROOT=$PDK_ROOT" >&2; exit 1; }
for tool in openroad yosys klayout; do
    command -v "$tool" >/dev/null || { echo "flow/run.sh: $tool is not installed" >&2; exit 1; }
done
[ -f build/seq/drosq_seq.v ] || { echo "flow/run.sh: build/seq/drosq_seq.v is missing: run make seq" >&2; exit 1; }

work="$root/build/flow"
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects" \
       "$work/drosq_seq_routed.v" "$work/flow.status"
mkdir -p "$work"
# The flow's tools write a few files into the folder they start in: start them
# in build/flow. With an empty or missing HOME, give them a private one there.
if [ -z "${HOME:-}" ] || [ ! -w "${HOME:-/nonexistent}" ]; then
    export HOME="$work/home"; mkdir -p "$HOME"
fi
# The final report's images start Qt, which wants a private runtime folder.
if [ -z "${XDG_RUNTIME_DIR:-}" ]; then
    export XDG_RUNTIME_DIR="$work/run"; mkdir -p -m 700 "$XDG_RUNTIME_DIR"
fi
cd "$work"

start=$(date +%s)
set +e
# The flow's Makefile runs its steps one after another (NUM_CORES sets the
# tools' threads) and is not safe under a parallel make: a caller's jobserver
# (make -j2 at the top, as .ci/run calls it) is not passed on.
unset MAKEFLAGS MFLAGS MAKELEVEL
env DROSQ_ROOT="$root" \
    make --no-print-directory -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" FLOW_VARIANT=base \
    NUM_CORES="${NUM_CORES:-2}" \
    OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)" \
    finish >"$work/flow.log" 2>&1
rc=$?
if [ "$rc" -eq 0 ]; then
    echo "read_db results/sky130hd/drosq_seq/base/6_final.odb
          write_verilog drosq_seq_routed.v" >write_routed.tcl
    openroad -no_init -exit write_routed.tcl >>"$work/flow.log" 2>&1 && [ -s drosq_seq_routed.v ] || rc=1
fi
set -e
end=$(date +%s)
echo "rc = $rc" >"$work/flow.status"
echo "wall_s = $((end - start))" >>"$work/flow.status"
# CPU time of the flow's processes (user, system), from the shell's own count.
times >"$work/times.txt"
echo "cpu_user_sys = $(sed -n 2p "$work/times.txt")" >>"$work/flow.status"
if [ "$rc" -ne 0 ]; then
    echo "flow/run.sh: the flow failed (exit $rc); its last lines, from build/flow/flow.log:" >&2
    tail -n 30 "$work/flow.log" >&2
    exit "$rc"
fi
echo "flow/run.sh: routed in $((end - start)) s; results in build/flow/results/sky130hd/drosq_seq/base"
