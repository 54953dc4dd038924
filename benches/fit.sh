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

# The lock and model benches fit the same netlist at the same corner. The first to start makes the fit
# and keeps it in build/fit under a key of everything that it reads, and the other copies it from
# there. A copy waits for the maker, fails with it, and makes the fit itself where the maker was
# stopped without a result (a bench past its minutes).
key=$({ cat benches/fit.sh benches/fit_*.sp benches/driver.spice "$SIGNOFF_HEADER" build/bin/alymeas \
  "${SPICE_USERINIT_DIR:-.}/.spiceinit" 2>/dev/null; tail -n +2 "$SIGNOFF_NETLIST"; } | sha256sum | cut -c 1-16)
cache="$root/build/fit"
mkdir -p "$cache"
polls=0
while ! mkdir "$cache/$key.claim" 2>/dev/null; do
  if [ -d "$cache/$key" ]; then
    cp "$cache/$key"/* "$dir"/
    echo "fit: the fit made in $(cat "$dir/made_in.txt"), same netlist, models and decks" >&2
    grep -E '^fit_[a-z0-9_]+ = ' "$dir/fit.log" || true
    exit 0
  fi
  if [ -e "$cache/$key.failed" ]; then
    echo "fit: the same fit failed in $(cat "$cache/$key.failed")" >&2
    exit 1
  fi
  maker=$(cat "$cache/$key.claim/pid" 2>/dev/null || true)
  if [ -n "$maker" ] && ! kill -0 "$maker" 2>/dev/null && [ ! -d "$cache/$key" ]; then
    echo "fit: the run that claimed $cache/$key ended without it, so this one makes it" >&2
    rm -rf "$cache/$key.claim"
    continue
  fi
  polls=$((polls + 1))
  if [ "$polls" -gt 720 ]; then
    echo "fit: $cache/$key did not come within 720 polls" >&2
    exit 1
  fi
  sleep 5
done
echo $$ > "$cache/$key.claim/pid"
trap '[ -d "$cache/$key" ] || echo "$dir" > "$cache/$key.failed"' EXIT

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

# one ngspice process a deck, each with its own log
simulate() {
  status=0
  ngspice -b "$1.sp" > "$1.log" 2>&1 || status=$?
  if [ "$status" -ne 0 ] || grep -qi '^error\|simulation interrupted\|no convergence' "$1.log"; then
    echo "fit: $1 failed (exit $status), see $dir/$1.log" >&2
    return 1
  fi
}

# wait for every process listed, failing if any failed
collect() {
  failed=0
  for process in "$@"; do
    wait "$process" || failed=1
  done
  [ "$failed" -eq 0 ] || exit 1
}

# dc, filter and timing side by side; the ramp decks follow dc, whose band currents size their runs,
# one deck a band so that the longest band sets the time
cd "$dir"
rm -f measured_*.txt
simulate fit_dc & dc=$!
simulate fit_filter & filter=$!
simulate fit_timing & timing=$!
collect "$dc"
for band in 0 5 10 15; do
  value=$(awk -v name="band_current_$band" '$1 == name { print $2 }' measured_dc.txt)
  [ -n "$value" ] || { echo "fit: no band_current_$band in $dir/measured_dc.txt" >&2; collect "$filter" "$timing"; exit 1; }
  echo ".param current_$band=$value"
done > ramp_currents.spice
sed -i "1a .include ramp_currents.spice" fit_ramp.sp
ramps=""
for band in 0 5 10 15; do
  sed -e "s/^foreach band 0 5 10 15$/foreach band $band/" \
      -e "s/^set measured = measured_ramp.txt$/set measured = measured_ramp_$band.txt/" \
      -e "s/^echo \"source fit_ramp\" > /echo \"source fit_ramp_$band\" > /" fit_ramp.sp > "fit_ramp_$band.sp"
  grep -q "^foreach band $band\$" "fit_ramp_$band.sp" && grep -q "measured_ramp_$band.txt" "fit_ramp_$band.sp" \
    || { echo "fit: could not write the deck of band $band" >&2; collect "$filter" "$timing"; exit 1; }
  simulate "fit_ramp_$band" & ramps="$ramps $!"
done
collect "$filter" "$timing" $ramps
{
  echo "source fit_ramp"
  for band in 0 5 10 15; do
    tail -n +2 "measured_ramp_$band.txt"
  done
} > measured_ramp.txt

"$root/build/bin/alymeas" fit . model.params > fit.log 2>&1 || {
  echo "fit: the fit failed, see $dir/fit.log" >&2
  exit 1
}

# kept for the other bench
mkdir "$cache/$key.made"
cp fit_*.sp fit_*.log measured_*.txt ramp_currents.spice ./*.dat model.params fit.log "$cache/$key.made"/
echo "$dir" > "$cache/$key.made/made_in.txt"
echo "$dir" > made_in.txt
mv "$cache/$key.made" "$cache/$key"
grep -E '^fit_[a-z0-9_]+ = ' fit.log || true
