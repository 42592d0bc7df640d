#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/.."

# BLOCKS AND CROSSINGS
# The shortest bench of each block, at the corners of benches/crossings.toml beyond tt and ff_hot.
BENCHES=${BENCHES:-"release startup loop loop_sweep error_amp_ac psrr follower readout trim_mux trim_span test_logic_path vddd_monitor stress supply"}
CORNERS=${CORNERS:-"ss_cold ff_hot_low ss_bcs ff_wcs"}
JOBS=${JOBS:-4}
OUT=build/crossings

rm -rf "$OUT" && mkdir -p "$OUT"
for corner in $CORNERS; do
  for bench in $BENCHES; do
    echo "$bench $corner"
  done
done | xargs -P "$JOBS" -n 2 sh -c \
  'signoff sim benches/crossings.toml "$0" --corner "$1" -j 1 --out "build/crossings/$0_$1" > "build/crossings/$0_$1.log" 2>&1; echo "exit $?" >> "build/crossings/$0_$1.log"'

# SUMMARY
# Each run's own printout, in bench order, so a crash or a missing figure shows as it was printed.
for bench in $BENCHES; do
  for corner in $CORNERS; do
    echo "## $bench at $corner"
    grep -v '^Not a sign-off' "$OUT/${bench}_${corner}.log"
    echo
  done
done > "$OUT/summary.txt"
grep -c "missed\|error\|Error\|exit [1-9]" "$OUT/summary.txt" || true
echo "summary in $OUT/summary.txt"
