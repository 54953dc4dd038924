#!/bin/sh
set -eu

root=$(pwd)
bin="$root/build/bin"
work="$SIGNOFF_DIR"

# The whole transistor loop at divide by 4, started as the lock bench starts it: the reference follows
# fb through eight pre-roll edges, so that the core's start is over, and then reaches the detector
# 100 ps after fb. 110 reference edges follow, and the last 20 cycles are judged. The run fails where
# the error has not settled to within 2 ps of the judged window's mean by the window's first cycle: an
# absolute band, well under the static error of about 22 ps, since 0.5% of a start error this small
# lies below the run's numerical floor and the settled error still steps by up to 1.7 ps from one
# cycle to the next. With start errors of 30, 50 and 100 ps alike the error moved from about -35 to
# -23 ps between 75 and 85 cycles after the start (signoff sim of this bench), so the window begins
# 90 cycles after it. The presets are the lock point at divide by 4 of the model fitted at typical to
# the extracted core (tests/cases/model_typical.params, make model-params), since the bench runs at
# typical alone.
[ "${SIGNOFF_CORNER:-}" = typical ] || { echo "lock_typical: runs at typical alone, not '${SIGNOFF_CORNER:-}'" >&2; exit 1; }
ratio=4
tight=no
preroll=8
start_error=100p
edges=110
band_ps=2
. benches/lock_common.sh

"$bin/alymodel" analyse "$root/tests/cases/model_typical.params" > "$work/analyse.txt" || fail "the model's analysis failed"
band=$(value band_n4 "$work/analyse.txt")
vctrl=$(value vctrl_n4_v "$work/analyse.txt")
need "$band" band_n4 analyse.txt
need "$vctrl" vctrl_n4_v analyse.txt

run whole transistor $preroll $start_error $edges

run_dir="$work/whole"
first=$(value first_reference_s "$run_dir/lock.log")
stop=$(value stop_s "$run_dir/lock.log")
need "$first" first_reference_s "$run_dir/lock.log"
need "$stop" stop_s "$run_dir/lock.log"
sh benches/lock_figures.sh "$run_dir" "$SIGNOFF_VDD" "$first" "$band_ps" || exit 1

# phi1's rate and count over the judged window, whose last reference edge lies 10 ns before the stop
cd "$run_dir"
window=$(value window_start_s lock_figures.txt)
need "$window" window_start_s "$run_dir/lock_figures.txt"
rate_stop=$(awk -v s="$stop" 'BEGIN { printf "%.12g", s - 10e-9 }')
"$bin/alymeas" rate phases.dat "$SIGNOFF_VDD" 'v(phi1)' 'v(fb)' "$rate_stop" 20 \
  > rate_figures.txt || fail "alymeas rate failed on $run_dir/phases.dat"
"$bin/alymeas" phases "$SIGNOFF_VDD" 'v(phi1)' 'v(phi2)' "$window" phases.dat \
  > phase_figures.txt || fail "alymeas phases failed on $run_dir/phases.dat"
grep -E '^[a-z0-9_]+ = ' lock_figures.txt phase_figures.txt | cut -d : -f 2-
print_rate "$run_dir/rate_figures.txt"
echo "preset_band = $band"
echo "preset_vctrl_v = $vctrl"
