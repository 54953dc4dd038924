#!/bin/sh
set -eu

root=$(pwd)
bin="$root/build/bin"
work="$SIGNOFF_DIR"

fail() {
  echo "lock: $*" >&2
  exit 1
}

# value of "name = number" in a file, or nothing
value() {
  sed -n "s/^$1 = \([^ ]*\)$/\1/p" "$2" | tail -n 1
}

need() {
  [ -n "$1" ] || fail "no $2 in $3"
}

# block fit at this corner
sh benches/fit.sh "$work/fit" > "$work/fit.log" 2>&1 || fail "the block fit failed, see $work/fit.log"
params="$work/fit/model.params"
[ -s "$params" ] || fail "the block fit wrote no $params"

# presets from the model's cold start
"$bin/alymodel" coldstart "$params" > "$work/coldstart.txt" || fail "the model's cold start failed"
band=$(value lock_band_n6 "$work/coldstart.txt")
vctrl=$(value lock_vctrl_n6_v "$work/coldstart.txt")
need "$band" "lock band" coldstart.txt
need "$vctrl" "lock vctrl" coldstart.txt

# the deck with the corner's models, cells and presets
{
  head -n 1 benches/lock.sp
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".include $root/cells/alyramp.spice"
  echo ".include $root/benches/driver.spice"
  echo ".param band_code=$band vctrl_preset=$vctrl"
  tail -n +2 benches/lock.sp | grep -v -e '^\.include cells/' -e '^\.include benches/'
} > "$work/lock.sp"

cd "$work"
status=0
ngspice -b lock.sp > lock.log 2>&1 || status=$?
[ "$status" -eq 0 ] || fail "ngspice exited with $status, see $work/lock.log"
first=$(value first_reference_s lock.log)
step_at=$(value step_at_s lock.log)
stop=$(value stop_s lock.log)
initial_error=$(value initial_error_s lock.log)
phase_step=$(value phase_step_s lock.log)
for name in first step_at stop initial_error phase_step; do
  eval "need \"\$$name\" $name lock.log"
done

# lock figures over the last 20 reference cycles
"$bin/alymeas" lock lock.dat "$SIGNOFF_VDD" 'v(ref_in)' 'v(fb)' 'i(vsupply)' --trace lock_error.txt \
  > lock_figures.txt || fail "alymeas lock failed on lock.dat"
window_us=$(tail -n 20 lock_error.txt | head -n 1 | cut -d ' ' -f 1)
need "$window_us" "window start" lock_error.txt
"$bin/alymeas" phases "$SIGNOFF_VDD" 'v(phi1)' 'v(phi2)' "${window_us}e-6" phases.dat \
  > phase_figures.txt || fail "alymeas phases failed on phases.dat"

# the same step on the fitted model, its first reference edge aligned with the transistors'
error_ps=$(awk -v e="$initial_error" 'BEGIN { print e * 1e12 }')
step_ps=$(awk -v s="$phase_step" 'BEGIN { print s * 1e12 }')
span_us=$(awk -v a="$first" -v b="$stop" 'BEGIN { print (b - a) * 1e6 + 0.1 }')
"$bin/alymodel" step "$params" --ratio 6 --band "$band" --vctrl "$vctrl" --initial-error-ps "$error_ps" \
  --step-at-us 100 --step-ps 0 --stop-us "$span_us" --trace model_unstepped.txt || fail "the model's step run failed"
model_first=$(head -n 1 model_unstepped.txt | cut -d ' ' -f 1)
need "$model_first" "first reference edge" model_unstepped.txt
model_step_s=$(awk -v m="$model_first" -v a="$first" -v s="$step_at" 'BEGIN { printf "%.12g", m + s - a }')
model_stop_us=$(awk -v m="$model_first" -v a="$first" -v b="$stop" 'BEGIN { printf "%.12g", (m + b - a) * 1e6 }')
model_step_us=$(awk -v t="$model_step_s" 'BEGIN { printf "%.12g", t * 1e6 }')
"$bin/alymodel" step "$params" --ratio 6 --band "$band" --vctrl "$vctrl" --initial-error-ps "$error_ps" \
  --step-at-us "$model_step_us" --step-ps "$step_ps" --stop-us "$model_stop_us" --trace model_error.txt \
  || fail "the model's step run failed"
"$bin/alymeas" compare lock_error.txt "$step_at" model_error.txt "$model_step_s" "$step_ps" \
  > compare_figures.txt || fail "alymeas compare failed"

# figures
half_ps=$(value phases_half_period_ps phase_figures.txt)
need "$half_ps" "half period" phase_figures.txt
for name in residual_ps static_phase_error_ps phase_offset_ps power_mw; do
  figure=$(value $name lock_figures.txt)
  need "$figure" $name lock_figures.txt
  echo "$name = $figure"
done
awk -v h="$half_ps" 'BEGIN { printf "phi1_mhz = %.6g\n", 1e6 / (2 * h) }'
figure=$(value model_error_pct compare_figures.txt)
need "$figure" model_error_pct compare_figures.txt
echo "model_error_pct = $figure"
echo "preset_band = $band"
echo "preset_vctrl_v = $vctrl"
