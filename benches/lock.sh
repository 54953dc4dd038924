#!/bin/sh
set -eu

root=$(pwd)
bin="$root/build/bin"
work="$SIGNOFF_DIR"

# Two runs serve at every corner: a settling run with the oscillator and divider fitted at the corner
# and the rest on transistors, and ten reference cycles on transistors alone, started in lock. The
# whole transistor loop took 19, 18 and 41 minutes at typical, slow and fast on the schematic core
# (CI run of 7e38873), over the 15 minutes a bench may take at a corner; lock_typical keeps a whole
# transistor loop at typical. The two runs are independent and run side by side.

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

# run DUT PREROLL_EDGES INITIAL_ERROR PHASE_STEP STEP_EDGE REFERENCE_EDGES: the deck with the corner's
# models, cells, presets and plan, in a folder of the DUT's name, transistor or settle
run() {
  mkdir -p "$work/$1"
  {
    head -n 1 benches/lock.sp
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/cells/alyramp.spice"
    echo ".include $root/benches/driver.spice"
    echo ".param band_code=$band vctrl_preset=$vctrl"
    echo ".param preroll_edges=$2 initial_error=$3 phase_step=$4 step_edge=$5 reference_edges=$6"
    if [ "$1" = settle ]; then
      echo ".include $root/benches/lock_settle.spice"
      echo ".param ramp_charge=${charge_fc}f latch_delay=${latch_ps}p latch_delay_root=${root_ps}p divider_delay=${divider_ps}p"
    else
      echo ".include $root/benches/lock_dut.spice"
    fi
    tail -n +2 benches/lock.sp | grep -v -e '^\.include cells/' -e '^\.include benches/'
  } > "$work/$1/lock.sp"
  status=0
  (cd "$work/$1" && ngspice -b lock.sp > lock.log 2>&1) || status=$?
  [ "$status" -eq 0 ] || fail "ngspice exited with $status, see $work/$1/lock.log"
}

# the plan: eight pre-roll edges, since the core's start (its tuning gate kicked up, about 100 ps
# short in its second fb period at fast) lasts about five fb periods; then 1 ns of start error
# settles, and the reference steps by 1 ns at edge 25 of 100
charge_fc=$(value ramp_charge_fc "$params")
latch_ps=$(value latch_delay_ps "$params")
root_ps=$(value latch_delay_root_ps "$params")
divider_ps=$(value divider_delay_ps "$params")
for name in charge_fc latch_ps root_ps divider_ps; do
  eval "need \"\$$name\" $name model.params"
done
(run settle 8 1n 1n 25 100) & settle_run=$!
# started in lock with 100 ps of error and no step
(run transistor 8 100p 0 11 10) & cycles_run=$!
failed=0
wait "$settle_run" || failed=1
wait "$cycles_run" || failed=1
[ "$failed" -eq 0 ] || fail "a lock run failed"
settle="$work/settle"
cycles="$work/transistor"

cd "$settle"
first=$(value first_reference_s lock.log)
step_at=$(value step_at_s lock.log)
stop=$(value stop_s lock.log)
initial_error=$(value initial_error_s lock.log)
phase_step=$(value phase_step_s lock.log)
for name in first step_at stop initial_error phase_step; do
  eval "need \"\$$name\" $name $settle/lock.log"
done

# residual and static error over the last 20 reference cycles of the settling run
"$bin/alymeas" lock lock.dat "$SIGNOFF_VDD" 'v(ref_in)' 'v(fb)' 'i(vsupply)' --trace lock_error.txt \
  > lock_figures.txt || fail "alymeas lock failed on $settle/lock.dat"

# the same step on the fitted model, its first reference edge aligned with the settling run's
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

# count, correction, power and phase rate over the transistor run's reference cycles
cd "$cycles"
first_cycle=$(value first_reference_s lock.log)
need "$first_cycle" first_reference_s "$cycles/lock.log"
"$bin/alymeas" correction lock.dat "$SIGNOFF_VDD" 'v(ref_in)' 'v(fb)' 'i(vsupply)' "$first_cycle" 10 \
  > correction_figures.txt \
  || fail "alymeas correction failed on $cycles/lock.dat"
window="$first_cycle"
power=$(value power_mw correction_figures.txt)
"$bin/alymeas" phases "$SIGNOFF_VDD" 'v(phi1)' 'v(phi2)' "$window" phases.dat \
  > phase_figures.txt || fail "alymeas phases failed on $cycles/phases.dat"

# figures
for name in residual_ps static_phase_error_ps phase_offset_ps; do
  figure=$(value $name "$settle/lock_figures.txt")
  need "$figure" $name "$settle/lock_figures.txt"
  echo "$name = $figure"
done
need "$power" power_mw "$cycles"
echo "power_mw = $power"
half_ps=$(value phases_half_period_ps phase_figures.txt)
need "$half_ps" "half period" phase_figures.txt
awk -v h="$half_ps" 'BEGIN { printf "phi1_mhz = %.6g\n", 1e6 / (2 * h) }'
figure=$(value correction_pct correction_figures.txt)
need "$figure" correction_pct correction_figures.txt
echo "correction_pct = $figure"
figure=$(value model_error_pct "$settle/compare_figures.txt")
need "$figure" model_error_pct compare_figures.txt
echo "model_error_pct = $figure"
echo "preset_band = $band"
echo "preset_vctrl_v = $vctrl"
echo "lock: residual, static error and model error come from the settling run (oscillator and divider" \
  "fitted at this corner, the rest on transistors); power, phi1 and correction from ten reference" \
  "cycles on transistors" >&2
