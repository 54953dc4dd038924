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

# one simulation at a time, each with its own log
cd "$dir"
rm -f measured_*.txt
for name in dc filter ramp timing; do
  # the ramp deck sizes its runs from the band currents that fit_dc measured
  if [ "$name" = ramp ]; then
    for band in 0 5 10 15; do
      value=$(awk -v name="band_current_$band" '$1 == name { print $2 }' measured_dc.txt)
      [ -n "$value" ] || { echo "fit: no band_current_$band in $dir/measured_dc.txt" >&2; exit 1; }
      echo ".param current_$band=$value"
    done > ramp_currents.spice
    sed -i "1a .include ramp_currents.spice" fit_ramp.sp
  fi
  status=0
  ngspice -b "fit_$name.sp" > "fit_$name.log" 2>&1 || status=$?
  if [ "$status" -ne 0 ] || grep -qi '^error\|simulation interrupted\|no convergence' "fit_$name.log"; then
    echo "fit: fit_$name failed (exit $status), see $dir/fit_$name.log" >&2
    exit 1
  fi
done

"$root/build/bin/alymeas" fit . model.params > fit.log 2>&1 || {
  echo "fit: the fit failed, see $dir/fit.log" >&2
  exit 1
}
grep -E '^fit_[a-z0-9_]+ = ' fit.log || true
