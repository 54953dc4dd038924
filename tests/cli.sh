#!/usr/bin/env bash
set -u
meas=${1:-build/bin/alymeas}
cases=tests/cases
passed=0
failed=0

expect() {
  local what=$1 want=$2
  shift 2
  local output status
  output=$("$@" 2>&1)
  status=$?
  if [ "$want" = fail ] && [ $status -ne 0 ]; then passed=$((passed + 1)); return; fi
  if [ "$want" != fail ] && [ $status -eq 0 ] && grep -qx -- "$want" <<<"$output"; then passed=$((passed + 1)); return; fi
  failed=$((failed + 1))
  echo "FAIL $what (exit $status)"
  echo "$output" | sed 's/^/     /'
}

expect "overlap of the band table" "overlap_pct = 66.6667" "$meas" tuning $cases/band_points.txt
expect "lowest band frequency" "f_low_mhz = 150" "$meas" tuning $cases/band_points.txt
expect "a garbled band table" fail "$meas" tuning $cases/band_points_garbled.txt
expect "a missing band table" fail "$meas" tuning $cases/no_such_file.txt
expect "a lock run too short to judge" fail "$meas" lock $cases/lock_short.dat 1.8 'v(ref)' 'v(fb)'
expect "a lock file with a long row" fail "$meas" lock $cases/lock_garbled.dat 1.8 'v(ref)' 'v(fb)'
expect "an absent column" fail "$meas" lock $cases/lock_short.dat 1.8 'v(ref)' 'v(nothing)'
expect "a vdd that is no number" fail "$meas" phases 1.8x 'v(ref)' 'v(fb)' 0 $cases/lock_short.dat
expect "no command" fail "$meas"

echo "cli: $passed passed, $failed failed"
[ $failed -eq 0 ]
