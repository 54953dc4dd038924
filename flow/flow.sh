#!/bin/sh
set -u

fail() {
  echo "flow: $*" >&2
  exit 1
}

[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -f rtl/alyramp_ctrl.sv ] || fail "no rtl/alyramp_ctrl.sv here; run from the project root"

root=$(pwd)
work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work" || fail "cannot make $work"
work=$(cd "$work" && pwd)
orfs=$work/orfs

# nothing from an earlier run
rm -rf "$orfs"

# yosys-abc hangs on a long TMPDIR where TERM is unset or dumb
export TMPDIR=/tmp

started=$(date +%s)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" \
  > "$work/flow.log" 2>&1 || fail "the OpenROAD flow stopped, see $work/flow.log"
finished=$(date +%s)

logs=$orfs/logs/sky130hd/alyramp_ctrl/base
reports=$orfs/reports/sky130hd/alyramp_ctrl/base
[ -s "$orfs/results/sky130hd/alyramp_ctrl/base/6_final.gds" ] || fail "the flow wrote no final GDS"

python3 "$root/flow/figures.py" "$logs/5_2_route.json" "$logs/6_report.json" "$reports/6_corner_checks.rpt" || exit 1
echo "run_time_s = $((finished - started))"
