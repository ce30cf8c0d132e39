#!/usr/bin/env bash
#-------------------------------------------------------------------------------
# run.sh  stock OpenROAD flow and sign-off timing of band_select
#-------------------------------------------------------------------------------
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME is not set}"
for tool in yosys openroad sta; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done

#---- stock flow ----------------------------------------------------------------
# a fresh run each time: make would keep an earlier run's results
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"
start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES=2 finish > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log"; echo "flow failed"; exit 1; }

#---- sign-off timing and violations --------------------------------------------
results=$work/results/ihp-sg13g2/band_select/base
reports=$work/reports/ihp-sg13g2/band_select/base
logs=$work/logs/ihp-sg13g2/band_select/base
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
for corner in slow fast; do
  case $corner in
    slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  RESULTS=$results LIBERTY=$liberty sta -no_init -no_splash -exit "$root/flow/sta.tcl" \
    > "$work/sta_$corner.log" 2>&1 || { cat "$work/sta_$corner.log"; echo "sta failed"; exit 1; }
done
RESULTS=$results openroad -no_init -no_splash -exit "$root/flow/antenna.tcl" \
  > "$work/antenna.log" 2>&1 || { cat "$work/antenna.log"; echo "antenna check failed"; exit 1; }
python3 "$root/flow/report.py" "$reports/5_route_drc.rpt" "$logs/5_2_route.log" \
  "$work/antenna.log" slow="$work/sta_slow.log" fast="$work/sta_fast.log"

#---- transistor netlist --------------------------------------------------------
python3 "$root/flow/netlist.py" "$results/6_final.v" "$work/band_select.spice"
echo "run_time_s = $(( $(date +%s) - start ))"
