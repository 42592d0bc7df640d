#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
platform=ihp-sg13g2
design=crivet_test_ctrl
results=$work/results/$platform/$design/base
reports=$work/reports/$platform/$design/base
log=${SIGNOFF_DIR:-$work}/flow.log
mkdir -p "$work" "$(dirname "$log")"

# FLOW
# A finished build is reused only when the RTL and every flow file are the same as when it ran.
sources=$(cat "$root/rtl/crivet_test_ctrl.sv" "$root"/flow/* | sha256sum | cut -d' ' -f1)
if [[ ! -f $work/sources.sha256 || $(cat "$work/sources.sha256") != "$sources" || ! -s $results/6_final.gds ]]; then
  rm -rf "$work"
  mkdir -p "$work"
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" CRIVET_ROOT="$root" \
    NUM_CORES="${FLOW_CORES:-2}" finish > "$log" 2>&1 || { tail -40 "$log"; echo "flow failed, see $log"; exit 1; }
  echo "$sources" > "$work/sources.sha256"
fi
for file in 6_final.odb 6_final.spef 6_final.gds; do
  [[ -s $results/$file ]] || { echo "missing $results/$file"; exit 1; }
done

# ROUTING DRC AND ANTENNAS
# The router's marker file and the antenna log stay empty when clean, so the counts are also read from the
# route log's last summary, which must be there.
route_log=$work/logs/$platform/$design/base/5_2_route.log
drc=$reports/5_route_drc.rpt
[[ -f $drc && -f $reports/drt_antennas.log && -f $route_log ]] || { echo "missing routing or antenna report"; exit 1; }
markers=$(grep -c 'violation type' "$drc" || true)
drc_count=$(sed -nE 's/.*DRT-0199\]  *Number of violations = ([0-9]+).*/\1/p' "$route_log" | tail -1)
antenna_nets=$(sed -nE 's/.*ANT-0002\] Found ([0-9]+) net violations.*/\1/p' "$route_log" | tail -1)
antenna_pins=$(sed -nE 's/.*ANT-0001\] Found ([0-9]+) pin violations.*/\1/p' "$route_log" | tail -1)
[[ -n $drc_count && -n $antenna_nets && -n $antenna_pins ]] || { echo "route log not parsed: $route_log"; exit 1; }
(( markers > drc_count )) && drc_count=$markers
echo "drc_violations = $drc_count"
echo "antenna_violations = $antenna_nets"
echo "antenna_pin_violations = $antenna_pins"
echo "violations = $((drc_count + antenna_nets))"

# SLACK AT EACH CORNER
for corner in slow fast; do
  case $corner in
    slow) liberty=$FLOW_HOME/platforms/$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$FLOW_HOME/platforms/$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  CRIVET_ODB=$results/6_final.odb CRIVET_SPEF=$results/6_final.spef CRIVET_LIBERTY=$liberty \
    CRIVET_SDC=$root/flow/crivet_test_ctrl.sdc \
    openroad -no_init -no_splash -exit "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 \
    || { cat "$work/timing_$corner.log"; exit 1; }
  if grep -qiE 'unconstrained|unclocked|no clock|loop' "$work/timing_$corner.log"; then
    grep -iE 'unconstrained|unclocked|no clock|loop' "$work/timing_$corner.log"
    echo "constraints incomplete at the $corner corner"
    exit 1
  fi
  grep -E '^(setup|hold)_slack_ns = ' "$work/timing_$corner.log" | sed "s/_slack_ns/_slack_${corner}_ns/"
done

python3 - "$work/timing_slow.log" "$work/timing_fast.log" <<'PYTHON'
import re
import sys

slack = {"setup": [], "hold": []}
for path in sys.argv[1:]:
    text = open(path).read()
    for check in slack:
        found = re.findall(rf"^{check}_slack_ns = (-?[0-9.]+(?:e-?[0-9]+)?)$", text, re.M)
        if len(found) != 1:
            sys.exit(f"{check} slack not parsed in {path}")
        slack[check].append(float(found[0]))
for check, values in slack.items():
    print(f"{check}_slack_ns = {min(values):.3f}")
PYTHON
