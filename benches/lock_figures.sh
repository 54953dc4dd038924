#!/bin/sh
set -eu

# sh benches/lock_figures.sh DIR VDD START [BAND_PS]: the closed-loop figures of DIR/lock.dat in
# DIR/lock_figures.txt, its error trace in DIR/lock_error.txt. The run fails when the error has not
# settled from START, within BAND_PS or else 0.5% of the start error, by the judged window's first cycle.
if [ $# -lt 3 ] || [ $# -gt 4 ]; then
  echo "usage: sh benches/lock_figures.sh DIR VDD START [BAND_PS]" >&2
  exit 2
fi
meas=$(pwd)/build/bin/alymeas
dir=$1
vdd=$2
start=$3
shift 3
[ $# -eq 0 ] || set -- --settle-band-ps "$1"
cd "$dir"
"$meas" lock lock.dat "$vdd" 'v(ref_in)' 'v(fb)' 'i(vsupply)' --settle-from "$start" "$@" --trace lock_error.txt \
  > lock_figures.txt || { echo "lock: alymeas lock failed on $dir/lock.dat" >&2; exit 1; }
