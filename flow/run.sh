#!/usr/bin/env bash
# Sequencer through the kit's stock OpenROAD flow
#
# Usage, from the project root: flow/run.sh [WORK]
# Synthesizes rtl/gombit_ctrl.sv (scripts/ctrl_synth.tcl) into WORK/syn in the
# same run, so that no older netlist is ever routed, then runs ORFS
# ($FLOW_HOME, platform ihp-sg13g2) on that netlist with flow/config.mk into
# WORK (default build/flow/orfs), times the routed layout
# at the slow and the fast Liberty corner apart with its extracted parasitics
# (flow/sta.tcl), checks antennas on the final layout (flow/antenna.tcl) and
# prints the figures (scripts/flow_figures.py). Wall and CPU time go to
# WORK/time.txt and stderr. Exits non-zero when any step fails.
set -euo pipefail

work=${1:-build/flow/orfs}
fail() { echo "flow: $*" >&2; exit 1; }
test -f rtl/gombit_ctrl.sv -a -f flow/config.mk || fail "run from the project root"
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
test -f "$FLOW_HOME/Makefile" -a -d "$FLOW_HOME/platforms/ihp-sg13g2" || fail "no ihp-sg13g2 flow under $FLOW_HOME"
for tool in openroad yosys python3 make; do
  command -v "$tool" >/dev/null || fail "missing tool: $tool"
done

project=$(pwd)
case "$work" in /*) ;; *) work="$project/$work" ;; esac
results=$work/results/ihp-sg13g2/gombit_ctrl/base
logs=$work/logs/ihp-sg13g2/gombit_ctrl/base
reports=$work/reports/ihp-sg13g2/gombit_ctrl/base
liberty=$FLOW_HOME/platforms/ihp-sg13g2/lib
rm -rf "$work"
mkdir -p "$work/sta"
start=$(date +%s.%N)

# Synthesize the RTL in this run
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
mkdir -p "$work/syn"
CTRL_BUILD="$work/syn" yosys -q -l "$work/syn/synth.log" -c scripts/ctrl_synth.tcl > /dev/null 2>&1 \
  || { tail -n 20 "$work/syn/synth.log" >&2; fail "synthesis failed, see $work/syn/synth.log"; }
netlist=$work/syn/gombit_ctrl_syn.v
test "$netlist" -nt rtl/gombit_ctrl.sv || fail "$netlist is not newer than rtl/gombit_ctrl.sv"

# Floorplan to the final layout, on two cores
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$project/flow/config.mk" WORK_HOME="$work" \
    PROJECT="$project" SYNTH_NETLIST="$netlist" NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "the flow failed, see $work/flow.log"
fi

# Slack at each corner alone, with the routed parasitics
for corner in slow fast; do
  case $corner in
    slow) lib=$liberty/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  STA_CORNER=$corner STA_LIBERTY=$lib STA_ODB=$results/6_final.odb STA_SPEF=$results/6_final.spef \
    STA_OUT=$work/sta PROJECT=$project openroad -no_init -exit flow/sta.tcl > "$work/sta/sta_$corner.log" 2>&1 \
    || { tail -n 20 "$work/sta/sta_$corner.log" >&2; fail "timing at the $corner corner failed"; }
done

# Antennas on the final layout
ANT_ODB=$results/6_final.odb openroad -no_init -exit flow/antenna.tcl > "$work/sta/antenna.log" 2>&1 \
  || { tail -n 20 "$work/sta/antenna.log" >&2; fail "the antenna check failed"; }

# Time taken: this shell's children, the flow and the checks
wall=$(awk -v start="$start" -v end="$(date +%s.%N)" 'BEGIN { printf "%.0f", end - start }')
times > "$work/times.raw"
cpu=$(awk 'NR == 2 { for (i = 1; i <= 2; i++) { split($i, part, "m"); total += part[1] * 60 + part[2] } printf "%.0f", total }' "$work/times.raw")
echo "wall_s $wall cpu_s $cpu" > "$work/time.txt"
echo "flow: wall $wall s, CPU $cpu s" >&2

python3 scripts/flow_figures.py --route-log "$logs/5_2_route.log" --drc-report "$reports/5_route_drc.rpt" \
  --antenna-log "$work/sta/antenna.log" --slack "slow=$work/sta/slack_slow.rpt" --slack "fast=$work/sta/slack_fast.rpt" \
  --netlist "$results/6_final.v" --rtl rtl/gombit_ctrl.sv
