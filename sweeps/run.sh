#!/bin/bash
# Restart and interlock sweeps of the design review, once, outside CI. Each sweep runs two
# whole-chip runs at a time and then prints its table.
# Usage: sweeps/run.sh OUT_FOLDER [restart|interlock|trim ...]
set -e
out=${1:?output folder}
shift
sweeps=${*:-"restart interlock"}
config=sweeps/leeharv_sweeps.toml
restart_cases=0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15,16,17,18,19,20
interlock_fast=0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15,16,17,18,19,20,21,22,23
interlock_slow=0,1,8,9,16,17
mkdir -p $out
for sweep in $sweeps; do
  case $sweep in
    trim)
      for corner in slow fast; do
        signoff sim $config trim --corner $corner --out $out/trim-$corner -j 1 > $out/trim-$corner.log 2>&1 \
          || echo "trim at $corner: the run failed, see $out/trim-$corner.log"
        grep -h "trim_code" $out/trim-$corner/spec/trim/*/command.log || echo "trim at $corner: no code printed"
      done ;;
    restart)
      for corner in slow fast; do
        signoff sim $config restart --corner $corner --at case=$restart_cases --out $out/restart-$corner -j 2 \
          > $out/restart-$corner.log 2>&1 || echo "restart at $corner: signoff sim failed, see $out/restart-$corner.log"
        python3 sweeps/summary.py $out/restart-$corner restart hold_ms release_phase_deg first_delivery_periods \
          events empty_events pol_edges min_pzt_v min_lx_v steps cpu_s || echo "restart at $corner: some runs failed"
      done ;;
    interlock)
      for corner in fast slow; do
        if [ $corner = fast ]; then cases=$interlock_fast; else cases=$interlock_slow; fi
        signoff sim $config interlock --corner $corner --at case=$cases --out $out/interlock-$corner -j 2 \
          > $out/interlock-$corner.log 2>&1 || echo "interlock at $corner: signoff sim failed, see $out/interlock-$corner.log"
        python3 sweeps/summary.py $out/interlock-$corner interlock step_after_os_ns vbatp_peak_ma inductor_peak_ma \
          vbatp_over_inductor reverse_nc min_pzt_v min_lx_v steps cpu_s || echo "interlock at $corner: some runs failed"
      done ;;
    *) echo "no sweep $sweep"; exit 2 ;;
  esac
done
