#!/usr/bin/env bash
# the sequencer through the stock OpenROAD flow, then timed one liberty corner at a time
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?must point at the flow folder of OpenROAD-flow-scripts}"
work=$root/build/flow
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/matlo_seq/base
export MATLO_ROOT=$root
export NUM_CORES=${NUM_CORES:-$(nproc)}

fail() {
  echo "flow: $1" >&2
  exit 1
}

rm -rf "$work"
mkdir -p "$work/sta"
cd "$work"

# stock flow
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" > make.log 2>&1 \
  || { tail -30 make.log >&2; fail "the flow stopped, see $work/make.log"; }
for file in 6_final.odb 6_final.gds; do
  [[ -s $results/$file ]] || fail "the flow left no $file"
done

# timing of the routed layout
for corner in slow fast; do
  case $corner in
    slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  FLOW_CORNER=$corner FLOW_LIB=$lib FLOW_ODB=$results/6_final.odb FLOW_SDC=$root/flow/constraint.sdc \
    FLOW_RCX=$platform/rcx_patterns.rules FLOW_REPORTS=$work/sta \
    openroad -no_init -threads 1 -exit "$root/flow/sta.tcl" > "sta/$corner.log" 2>&1 \
    || { tail -20 "sta/$corner.log" >&2; fail "timing at the $corner corner stopped"; }
done

cd "$root"
python3 -m matlo.flowreport "$work"
