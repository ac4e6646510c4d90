#!/bin/bash
# Each cell's shortest bench at the crossings of the specification's ranges, once, outside CI.
# Usage: crossings/run.sh OUT_FOLDER [BENCH ...]
set -e
out=${1:?output folder}
shift
benches=${*:-"power dcmp_trip drive peak oneshot shifters startup startup_ramps"}
for bench in $benches; do
  for corner in slow_cold fast_hot_low ss_passives_low ff_passives_high; do
    signoff sim crossings/leeharv_crossings.toml $bench --corner $corner --out $out/$bench-$corner -j 2 \
      > $out/$bench-$corner.log 2>&1 || echo "$bench at $corner: a row missed or a run failed, see $out/$bench-$corner.log"
    grep '^row' $out/$bench-$corner.log || echo "$bench at $corner: no rows printed"
  done
done
