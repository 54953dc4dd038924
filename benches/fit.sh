#!/bin/sh
set -eu

if [ $# -ne 1 ]; then
  echo "usage: sh benches/fit.sh DIR" >&2
  exit 2
fi
dir=$1
root=$(pwd)
mkdir -p "$dir"
: "${SIGNOFF_HEADER:?fit: SIGNOFF_HEADER is not set}"
: "${SIGNOFF_NETLIST:?fit: SIGNOFF_NETLIST is not set}"

# decks with the corner's models and cells
for name in dc filter ramp timing; do
  {
    head -n 1 "benches/fit_$name.sp"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    cat benches/driver.spice
    tail -n +2 "benches/fit_$name.sp" | grep -v '^\.include cells/'
  } > "$dir/fit_$name.sp"
done

# one deck at a time, each with its own log, so that the fit holds one core beside the runs of the
# bench that calls it
simulate() {
  status=0
  ngspice -b "$1.sp" > "$1.log" 2>&1 || status=$?
  if [ "$status" -ne 0 ] || grep -qi '^error\|simulation interrupted\|no convergence' "$1.log"; then
    echo "fit: $1 failed (exit $status), see $dir/$1.log" >&2
    exit 1
  fi
}

# the ramp deck follows dc, whose band currents size its runs
cd "$dir"
rm -f measured_*.txt
simulate fit_dc
for band in 0 5 10 15; do
  value=$(awk -v name="band_current_$band" '$1 == name { print $2 }' measured_dc.txt)
  [ -n "$value" ] || { echo "fit: no band_current_$band in $dir/measured_dc.txt" >&2; exit 1; }
  echo ".param current_$band=$value"
done > ramp_currents.spice
sed -i "1a .include ramp_currents.spice" fit_ramp.sp
simulate fit_ramp
simulate fit_filter
simulate fit_timing

"$root/build/bin/alymeas" fit . model.params > fit.log 2>&1 || {
  echo "fit: the fit failed, see $dir/fit.log" >&2
  exit 1
}
grep -E '^fit_[a-z0-9_]+ = ' fit.log || true
