#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/run/logic}
mkdir -p "$work"

iverilog -g2012 -Wall -Wno-timescale -o "$work/tb_crivet_test_ctrl.vvp" \
  "$root/benches/logic/tb_crivet_test_ctrl.sv" "$root/rtl/crivet_test_ctrl.sv"
vvp -n "$work/tb_crivet_test_ctrl.vvp" | tee "$work/tb_crivet_test_ctrl.log"

# A run that stopped early prints no totals, which must count as a failure.
grep -q '^failures = ' "$work/tb_crivet_test_ctrl.log"
grep -q '^unknown_outputs = ' "$work/tb_crivet_test_ctrl.log"
