#!/bin/sh
set -eu

root=$(pwd)
bin="$root/build/bin"
work="$SIGNOFF_DIR"

# The whole transistor loop on the extracted core ran over 50 minutes at typical and slow (signoff sim
# of this bench at the three corners side by side), and at fast it had not ended after 41 minutes of
# CPU on an earlier core, so two runs serve at every corner, as the specification allows beyond 30
# minutes a corner: a settling run with the oscillator and divider fitted at the corner and the rest
# on transistors, and ten reference cycles on transistors alone, started in lock. LOCK_PLAN=whole runs
# the whole transistor loop instead (make lock-whole, outside CI). The bench's own block fit runs
# beside them, one deck at a time, so that no more than two ngspice processes run at once.
case "${SIGNOFF_CORNER:-}" in
  typical | slow | fast) ;;
  *) echo "lock: no plan for corner '${SIGNOFF_CORNER:-}'" >&2; exit 1 ;;
esac
plan=${LOCK_PLAN:-two_runs}
case "$plan" in
  whole | two_runs) ;;
  *) echo "lock: no plan '$plan'" >&2; exit 1 ;;
esac

# eight pre-roll edges, since the core's start lasts about five fb periods, then 1 ns of start error
# and 130 reference edges, so the 20 cycles judged begin 110 cycles after the error. The whole loop
# settled 70 and 95 cycles after it at typical and slow (CI run of 9f31521), and a run fails when it
# settles later than the window's start.
preroll=8
start_error=1n
edges=130
ratio=6
# LOCK_WHOLE_TIGHT=yes gives the whole loop reltol 1e-4 too (61.5 minutes at fast, outside CI)
if [ "$plan" = whole ]; then tight=${LOCK_WHOLE_TIGHT:-no}; else tight=yes; fi
. benches/lock_common.sh

# The presets, and the settling run's oscillator, come from the parameter set fitted at this corner
# and kept in tests/cases (make model-params), so that the transistor runs need not wait for this
# run's fit, which goes beside them. The fit must agree with the kept set, or the bench fails.
kept="$root/tests/cases/model_${SIGNOFF_CORNER}.params"
[ -s "$kept" ] || fail "no $kept (make model-params)"

# cold_start PARAMS OUT: the band and vctrl that the model's cold start leaves at divide by 6
cold_start() {
  "$bin/alymodel" coldstart "$1" > "$work/$2" || fail "the model's cold start on $1 failed"
  start_band=$(value lock_band_n6 "$work/$2")
  start_vctrl=$(value lock_vctrl_n6_v "$work/$2")
  need "$start_band" "lock band" "$2"
  need "$start_vctrl" "lock vctrl" "$2"
}

cold_start "$kept" coldstart_kept.txt
band=$start_band
vctrl=$start_vctrl
charge_fc=$(value ramp_charge_fc "$kept")
latch_ps=$(value latch_delay_ps "$kept")
root_ps=$(value latch_delay_root_ps "$kept")
divider_ps=$(value divider_delay_ps "$kept")
for name in charge_fc latch_ps root_ps divider_ps; do
  eval "need \"\$$name\" $name $kept"
done

# stop_run PID [PARENT]: ends a background run and every process under it, if it still runs under
# PARENT (this script by default), so that a number taken over by another process is left alone
stop_run() {
  [ "$(ps -o ppid= -p "$1" 2>/dev/null | tr -d ' ')" = "${2:-$$}" ] || return 0
  for child in $(pgrep -P "$1"); do
    stop_run "$child" "$1"
  done
  kill "$1" 2>/dev/null || true
}

# the block fit at this corner, made by this run from the netlists
params="$work/fit/model.params"
start_fit() {
  (sh benches/fit.sh "$work/fit" > "$work/fit.log" 2>&1) & fit_run=$!
}

# fitted waits for the fit and checks it against the kept set: the same presets, and the settling
# run's oscillator within 0.1%
fitted() {
  wait "$fit_run" || { for other in "$@"; do stop_run "$other"; done; fail "the block fit failed, see $work/fit.log"; }
  [ -s "$params" ] || fail "the block fit wrote no $params"
  cold_start "$params" coldstart.txt
  fit_band=$start_band
  fit_vctrl=$start_vctrl
  differs=""
  if [ "$fit_band" != "$band" ] || ! awk -v a="$fit_vctrl" -v b="$vctrl" 'BEGIN { exit !(a - b <= 1e-3 && b - a <= 1e-3) }'; then
    differs="presets band $fit_band at $fit_vctrl V against band $band at $vctrl V"
  fi
  for name in ramp_charge_fc latch_delay_ps latch_delay_root_ps divider_delay_ps; do
    ours=$(value $name "$params")
    theirs=$(value $name "$kept")
    need "$ours" $name "$params"
    awk -v a="$ours" -v b="$theirs" 'BEGIN { d = a - b; if (d < 0) d = -d; m = b < 0 ? -b : b; exit !(d <= 1e-3 * m) }' \
      || differs="$differs${differs:+, }$name $ours against $theirs"
  done
  if [ -n "$differs" ]; then
    for other in "$@"; do stop_run "$other"; done
    fail "this run's fit differs from the kept set ($differs); remake $kept (make model-params)"
  fi
}

if [ "$plan" = whole ]; then
  (run whole transistor $preroll $start_error $edges) & whole_run=$!
  start_fit
  fitted "$whole_run"
  wait "$whole_run" || fail "the whole-loop run failed"
  settle="$work/whole"
  cycles="$work/whole"
else
  # Ten cycles started in lock with 100 ps of error. A 0.1% offset of fb at their start moves the
  # error by 200 ps over them and phi1 by the 0.1% that its row allows, and the transistor oscillator
  # ran 0.26% slow at the model's lock point at fast, so a short transistor run of the same pre-roll
  # first measures fb's period there and the kept set's lock point of an oscillator that slow or fast
  # presets the ten cycles; the settling run keeps the model's preset. Two processes at a time: the
  # settling run and the short run start together, the fit follows the short run, and the ten cycles
  # follow the settling run.
  (run settle settle $preroll $start_error $edges) & settle_run=$!
  (run trim transistor $preroll 100p 6) & trim_run=$!
  wait "$trim_run" || { stop_run "$settle_run"; fail "the trim run failed"; }
  start_fit
  # give_up MESSAGE: stops the settling run and the fit, then fails
  give_up() {
    stop_run "$settle_run"
    stop_run "$fit_run"
    fail "$*"
  }
  (cd "$work/trim" && "$bin/alymeas" correction lock.dat "$SIGNOFF_VDD" 'v(ref_in)' 'v(fb)' 'i(vsupply)' \
    "$(value first_reference_s lock.log)" 6 > correction_figures.txt) \
    || give_up "alymeas correction failed on $work/trim/lock.dat"
  trim_period=$(value period_before_ps "$work/trim/correction_figures.txt")
  [ -n "$trim_period" ] || give_up "no period_before_ps in $work/trim/correction_figures.txt"
  "$bin/alymodel" retune "$kept" --ratio "$ratio" --band "$band" --vctrl "$vctrl" --fb-period-ps "$trim_period" \
    > "$work/trim/retune.txt" || give_up "the model's retune failed"
  cycles_vctrl=$(value retuned_vctrl_v "$work/trim/retune.txt")
  [ -n "$cycles_vctrl" ] || give_up "no retuned_vctrl_v in $work/trim/retune.txt"
  wait "$settle_run" || { stop_run "$fit_run"; fail "the settling run failed"; }
  (vctrl=$cycles_vctrl; run transistor transistor $preroll 100p 10) & cycles_run=$!
  fitted "$cycles_run"
  wait "$cycles_run" || fail "the ten-cycle run failed"
  settle="$work/settle"
  cycles="$work/transistor"
fi

# settling, residual, static error and power over the last 20 reference cycles
first=$(value first_reference_s "$settle/lock.log")
stop=$(value stop_s "$settle/lock.log")
initial_error=$(value initial_error_s "$settle/lock.log")
for name in first stop initial_error; do
  eval "need \"\$$name\" $name $settle/lock.log"
done
sh benches/lock_figures.sh "$settle" "$SIGNOFF_VDD" "$first" || exit 1
cd "$settle"
window=$(value window_start_s lock_figures.txt)
need "$window" window_start_s "$settle/lock_figures.txt"

# the model from the same presets and start error, its first reference edge aligned with the run's
error_ps=$(awk -v e="$initial_error" 'BEGIN { print e * 1e12 }')
span_us=$(awk -v a="$first" -v b="$stop" 'BEGIN { print (b - a) * 1e6 + 0.1 }')
"$bin/alymodel" step "$params" --ratio "$ratio" --band "$band" --vctrl "$vctrl" --initial-error-ps "$error_ps" \
  --step-at-us 100 --step-ps 0 --stop-us "$span_us" --trace model_error.txt || fail "the model's run failed"
model_first=$(head -n 1 model_error.txt | cut -d ' ' -f 1)
need "$model_first" "first reference edge" model_error.txt
"$bin/alymeas" compare-start lock_error.txt "$first" model_error.txt "$model_first" "$error_ps" \
  > compare_figures.txt || fail "alymeas compare-start failed"

# correction after the start error, and phi1's rate and count over cycles in which the loop does not
# correct: the whole loop's judged window, or the three pre-roll cycles before the ten cycles' error
cd "$cycles"
first_cycle=$(value first_reference_s lock.log)
need "$first_cycle" first_reference_s "$cycles/lock.log"
"$bin/alymeas" correction lock.dat "$SIGNOFF_VDD" 'v(ref_in)' 'v(fb)' 'i(vsupply)' "$first_cycle" 10 \
  --trace cycles_error.txt > correction_figures.txt || fail "alymeas correction failed on $cycles/lock.dat"

# fb's rate over the three periods before the start error, against the reference's 20 ns
before_ps=$(value period_before_ps correction_figures.txt)
need "$before_ps" period_before_ps correction_figures.txt
offset_pct=$(awk -v p="$before_ps" 'BEGIN { printf "%.6g", 100 * (20000 / p - 1) }')
if [ "$plan" = whole ]; then
  power=$(value power_mw "$settle/lock_figures.txt")
  rate_stop=$(awk -v s="$stop" 'BEGIN { printf "%.12g", s - 10e-9 }')
  rate_periods=20
else
  power=$(value power_mw correction_figures.txt)

  # the model from the ten cycles' preset, start error and fb rate
  cycles_error=$(value initial_error_s lock.log)
  cycles_stop=$(value stop_s lock.log)
  need "$cycles_error" initial_error_s "$cycles/lock.log"
  need "$cycles_stop" stop_s "$cycles/lock.log"
  cycles_error_ps=$(awk -v e="$cycles_error" 'BEGIN { print e * 1e12 }')
  rate_stop=$(awk -v a="$first_cycle" -v e="$cycles_error" 'BEGIN { printf "%.12g", a - e }')
  rate_periods=3
  cycles_span_us=$(awk -v a="$first_cycle" -v b="$cycles_stop" 'BEGIN { print (b - a) * 1e6 + 0.1 }')
  "$bin/alymodel" step "$params" --ratio "$ratio" --band "$band" --vctrl "$cycles_vctrl" --initial-error-ps "$cycles_error_ps" \
    --step-at-us 100 --step-ps 0 --stop-us "$cycles_span_us" --fb-offset-pct "$offset_pct" \
    --trace model_error.txt || fail "the model's run from the ten cycles' start failed"
  model_first=$(head -n 1 model_error.txt | cut -d ' ' -f 1)
  need "$model_first" "first reference edge" "$cycles/model_error.txt"
  "$bin/alymeas" compare-start cycles_error.txt "$first_cycle" model_error.txt "$model_first" "$cycles_error_ps" \
    > compare_figures.txt || fail "alymeas compare-start failed on the ten cycles"
fi
"$bin/alymeas" rate phases.dat "$SIGNOFF_VDD" 'v(phi1)' 'v(fb)' "$rate_stop" "$rate_periods" \
  > rate_figures.txt || fail "alymeas rate failed on $cycles/phases.dat"

# figures
for name in residual_ps static_phase_error_ps phase_offset_ps settling_ns settled_cycles; do
  figure=$(value $name "$settle/lock_figures.txt")
  need "$figure" $name "$settle/lock_figures.txt"
  echo "$name = $figure"
done
need "$power" power_mw "$cycles"
echo "power_mw = $power"
print_rate "$cycles/rate_figures.txt"
echo "phi1_rate_fb_periods = $rate_periods"
figure=$(value correction_pct correction_figures.txt)
need "$figure" correction_pct correction_figures.txt
echo "correction_pct = $figure"
echo "correction_start_offset_pct = $offset_pct"
figure=$(value model_error_pct "$settle/compare_figures.txt")
need "$figure" model_error_pct "$settle/compare_figures.txt"
if [ "$plan" = whole ]; then
  echo "model_error_pct = $figure"
else
  cycles_figure=$(value model_error_pct "$cycles/compare_figures.txt")
  need "$cycles_figure" model_error_pct "$cycles/compare_figures.txt"
  echo "model_error_settle_pct = $figure"
  echo "model_error_cycles_pct = $cycles_figure"
  awk -v a="$figure" -v b="$cycles_figure" 'BEGIN { print "model_error_pct = " (a > b ? a : b) }'
fi
echo "preset_band = $band"
echo "preset_vctrl_v = $vctrl"
if [ "$plan" = whole ]; then echo "plan_runs = 1"; else echo "plan_runs = 2"; fi
if [ "$plan" = two_runs ]; then
  echo "trim_fb_period_ps = $(value period_before_ps "$work/trim/correction_figures.txt")"
  echo "cycles_preset_vctrl_v = $cycles_vctrl"
fi
if [ "$plan" = whole ]; then
  echo "lock: every figure comes from the whole transistor loop, $edges reference edges after 1 ns of" \
    "start error; spread, static error, power, phi1 and its count over its last 20 cycles, correction over" \
    "its first five, and the model compared with its response to the start error (plan_runs = 1)" >&2
else
  echo "lock: spread and static error come from the settling run (oscillator and divider fitted at this" \
    "corner, the rest on transistors, $edges reference edges after 1 ns of start error); power and" \
    "correction from ten reference cycles on transistors, started 100 ps off in lock at vctrl retuned from" \
    "a short transistor run of their pre-roll (trim_fb_period_ps, cycles_preset_vctrl_v), phi1 and its count" \
    "over the three pre-roll cycles before their start error, in which the loop does not correct, the fb offset" \
    "they started at as correction_start_offset_pct; model_error_pct is the larger of the model against" \
    "the settling run (model_error_settle_pct) and against the ten cycles, the model started at their" \
    "start error and fb offset (model_error_cycles_pct) (plan_runs = 2)" >&2
fi
