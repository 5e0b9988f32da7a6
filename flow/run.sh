#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh -- keiva_selftest through the stock flow, DRC and timing
# ----------------------------------------------------------------------------
set -euo pipefail
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
PDK_ROOT=${PDK_ROOT:-/opt/pdk}

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
results=$work/results/ihp-sg13g2/keiva_selftest/base
platform=$FLOW_HOME/platforms/ihp-sg13g2
deck=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
python=${PYTHON_EXE:-python3}
threads=2

rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/drc" "$work/timing"
mkdir -p "$work/drc" "$work/timing"

# Stock flow to the final GDS
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES=$threads finish > "$work/flow.log" 2>&1 \
  || { echo "flow failed, see $work/flow.log" >&2; exit 1; }

# Kit DRC, main and extra rules with antennas
# Density is left out because the block carries no metal fill of its own. The
# deck also exits non-zero on markers, which are counted from its database.
status=0
"$python" "$deck" --path="$results/6_final.gds" --topcell=keiva_selftest \
  --run_dir="$work/drc" --mp=1 --no_density --antenna > "$work/drc/drc.log" 2>&1 \
  || status=$?
if [ $status -ne 0 ] && ! grep -q "Violated rules are" "$work/drc/drc.log"; then
  echo "KLayout DRC failed, see $work/drc/drc.log" >&2
  exit 1
fi

# Timing at each corner alone
for corner in slow fast; do
  case $corner in
    slow) libs=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) libs=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  TIMING_LIBS=$libs TIMING_CORNER=$corner \
  TIMING_ODB=$results/6_final.odb TIMING_SPEF=$results/6_final.spef \
  TIMING_SDC=$root/flow/keiva_selftest.sdc TIMING_REPORT=$work/timing/$corner.rpt \
    openroad -no_init -no_splash -exit -threads 1 "$root/flow/timing.tcl" \
    > "$work/timing/$corner.log" 2>&1 \
    || { echo "timing at $corner failed, see $work/timing/$corner.log" >&2; exit 1; }
done

# Figures
cd "$root"
python3 -m keiva.flowreport "$work"
