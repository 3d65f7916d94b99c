#!/bin/sh
# zt_trim through the kit's ORFS flow (sky130hd), then timed at the slow and fast corners.
# Output goes to build/flow, or to FLOW_WORK if set. Extra arguments go to ORFS's make,
# for example VERILOG_FILES=... to run another copy of the RTL.
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${FLOW_WORK:-$root/build/flow}" && cd "${FLOW_WORK:-$root/build/flow}" && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at ORFS's flow folder}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

# place and route
rm -rf "$work/orfs" "$work/timing"
mkdir -p "$work/orfs" "$work/timing"
ZANTANK_ROOT=$root make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/orfs" "$@" \
  > "$work/orfs.log" 2>&1 || { tail -40 "$work/orfs.log"; echo "flow: ORFS failed, see $work/orfs.log" >&2; exit 1; }

# sign-off timing, one corner a session, with the kit's extraction rules for that corner
results=$work/orfs/results/sky130hd/zt_trim/base
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane
for corner in slow fast; do
  case $corner in
    slow) lib=ss_100C_1v60 rc=max ;;
    fast) lib=ff_n40C_1v95 rc=min ;;
  esac
  ZANTANK_ODB=$results/6_final.odb \
  ZANTANK_LIB=$libs/sky130_fd_sc_hd__$lib.lib \
  ZANTANK_RCX=$rules/rules.openrcx.sky130A.$rc.calibre \
  ZANTANK_SDC=$root/flow/zt_trim.sdc \
    openroad -exit -no_init -threads 2 "$root/flow/timing.tcl" > "$work/timing/$corner.log" 2>&1 \
    || { tail -20 "$work/timing/$corner.log"; echo "flow: timing at $corner failed, see $work/timing/$corner.log" >&2; exit 1; }
done

cp "$work/orfs/logs/sky130hd/zt_trim/base/5_2_route.json" "$work/route.json"
echo "flow: done in $work"
