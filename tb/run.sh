#!/usr/bin/env bash
#-------------------------------------------------------------------------------
# run.sh  Icarus run of the band-select bench
#-------------------------------------------------------------------------------
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
rtl=${1:-$root/rtl/band_select.sv}
out=${SIGNOFF_DIR:-$root/build/run/logic}
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done

#---- compile and run -----------------------------------------------------------
mkdir -p "$out"
iverilog -g2012 -Wall -o "$out/band_select_tb.vvp" "$root/tb/band_select_tb.sv" "$rtl" \
  || { echo "compile failed"; exit 1; }
vvp -n "$out/band_select_tb.vvp" > "$out/logic.log" 2>&1 || { cat "$out/logic.log"; echo "vvp failed"; exit 1; }
cat "$out/logic.log"

#---- figures present -----------------------------------------------------------
# a bench that stopped early prints no count, which must not read as a pass
for name in failures unknowns; do
  grep -Eq "^$name = [0-9]+$" "$out/logic.log" || { echo "no $name count"; exit 1; }
done
