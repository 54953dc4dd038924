#!/bin/sh
set -eu

root=$(pwd)
bin="$root/build/bin"
work="$SIGNOFF_DIR"

# The whole transistor loop runs at typical and slow. At fast it took 41 minutes on an earlier core
# (CI run of d515ab9), and on this core its transient alone had not ended after 41 minutes of CPU,
# so two runs serve there, as the specification allows beyond 30 minutes a corner: a settling run with
# the oscillator and divider fitted at the corner and the rest on transistors, and ten reference cycles
# on transistors alone, started in lock. The two runs go side by side.
case "${SIGNOFF_CORNER:-}" in
  typical | slow) plan=whole ;;
  fast) plan=two_runs ;;
  *) echo "lock: no plan for corner '${SIGNOFF_CORNER:-}'" >&2; exit 1 ;;
esac

# eight pre-roll edges, since the core's start lasts about five fb periods, then 1 ns of start error
# and 150 reference edges; the slow R1 C1 tail still moves about 0.5 ps a cycle 75 cycles after the
# error, so the 20 cycles judged begin 130 cycles after it
preroll=8
start_error=1n
edges=150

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

# The core's inner nets that the deck presets: the schematic names them xdut.xcore.x1.n, the extracted
# core (flat, with the schematic's ports) xdut.xcore.x1_n.
if grep -qi '^\.subckt ramp_core_latch' "$SIGNOFF_NETLIST"; then
  rename() { cat; }
else
  rename() { sed -e ':a' -e 's/\(xdut\.xcore\.[a-z0-9_]*\)\.\([a-z0-9_]\)/\1_\2/' -e 'ta'; }
  for net in $(grep -o 'v(xdut\.xcore\.[a-z0-9_.]*)' benches/lock_dut.spice | sed 's/^v(xdut\.xcore\.//; s/)$//' | tr . _); do
    grep -qi "[[:space:]]$net\([[:space:]]\|\$\)" "$SIGNOFF_NETLIST" || fail "the extracted ramp core has no net $net"
  done
fi

# run FOLDER DUT PREROLL_EDGES INITIAL_ERROR REFERENCE_EDGES: the deck with the corner's models, cells
# and presets, DUT transistor or settle, and no phase step
run() {
  mkdir -p "$work/$1"
  {
    head -n 1 benches/lock.sp
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/cells/alyramp.spice"
    echo ".include $root/benches/driver.spice"
    echo ".param band_code=$band vctrl_preset=$vctrl"
    echo ".param preroll_edges=$3 initial_error=$4 phase_step=0 step_edge=$(($5 + 1)) reference_edges=$5"
    # The two-run plan's runs take reltol 1e-4, since the ten cycles need fb's rate to 0.05%: at fast
    # the core's period read 0.16% short with the
    # default reltol against a step of 2.5 ps, and two runs of the same preset that differed only in
    # length started 0.25% apart; reltol 1e-4, as in the ramp fit, gives 0.02% and costs about a
    # third more time, which the whole loop at typical and slow cannot spare.
    [ "$plan" = whole ] || echo ".options reltol=1e-4"
    if [ "$2" = settle ]; then
      echo ".include $root/benches/lock_settle.spice"
      echo ".param ramp_charge=${charge_fc}f latch_delay=${latch_ps}p latch_delay_root=${root_ps}p divider_delay=${divider_ps}p"
    else
      rename < "$root/benches/lock_dut.spice"
    fi
    tail -n +2 benches/lock.sp | grep -v -e '^\.include cells/' -e '^\.include benches/'
  } > "$work/$1/lock.sp"
  status=0
  (cd "$work/$1" && ngspice -b lock.sp > lock.log 2>&1) || status=$?
  [ "$status" -eq 0 ] || fail "ngspice exited with $status, see $work/$1/lock.log"
}

if [ "$plan" = whole ]; then
  run whole transistor $preroll $start_error $edges
  settle="$work/whole"
  cycles="$work/whole"
else
  charge_fc=$(value ramp_charge_fc "$params")
  latch_ps=$(value latch_delay_ps "$params")
  root_ps=$(value latch_delay_root_ps "$params")
  divider_ps=$(value divider_delay_ps "$params")
  for name in charge_fc latch_ps root_ps divider_ps; do
    eval "need \"\$$name\" $name model.params"
  done
  (run settle settle $preroll $start_error $edges) & settle_run=$!
  # Ten cycles started in lock with 100 ps of error. A 0.1% offset of fb at their start moves the
  # error by 200 ps over them and phi1 by the 0.1% that its row allows, and the transistor oscillator
  # ran 0.26% slow at the model's lock point at fast, so a short transistor run of the same pre-roll
  # first measures fb's period there and the model's lock point of an oscillator that slow or fast
  # presets the ten cycles; the settling run keeps the model's preset.
  (
    run trim transistor $preroll 100p 6
    (cd "$work/trim" && "$bin/alymeas" correction lock.dat "$SIGNOFF_VDD" 'v(ref_in)' 'v(fb)' 'i(vsupply)' \
      "$(value first_reference_s lock.log)" 6 > correction_figures.txt) || fail "alymeas correction failed on $work/trim/lock.dat"
    trim_period=$(value period_before_ps "$work/trim/correction_figures.txt")
    need "$trim_period" period_before_ps "$work/trim/correction_figures.txt"
    "$bin/alymodel" retune "$params" --ratio 6 --band "$band" --vctrl "$vctrl" --fb-period-ps "$trim_period" \
      > "$work/trim/retune.txt" || fail "the model's retune failed"
    vctrl=$(value retuned_vctrl_v "$work/trim/retune.txt")
    need "$vctrl" retuned_vctrl_v "$work/trim/retune.txt"
    run transistor transistor $preroll 100p 10
  ) & cycles_run=$!
  failed=0
  wait "$settle_run" || failed=1
  wait "$cycles_run" || failed=1
  [ "$failed" -eq 0 ] || fail "a lock run failed"
  settle="$work/settle"
  cycles="$work/transistor"
fi

# settling, residual, static error and power over the last 20 reference cycles
cd "$settle"
first=$(value first_reference_s lock.log)
stop=$(value stop_s lock.log)
initial_error=$(value initial_error_s lock.log)
for name in first stop initial_error; do
  eval "need \"\$$name\" $name $settle/lock.log"
done
"$bin/alymeas" lock lock.dat "$SIGNOFF_VDD" 'v(ref_in)' 'v(fb)' 'i(vsupply)' --settle-from "$first" \
  --trace lock_error.txt > lock_figures.txt || fail "alymeas lock failed on $settle/lock.dat"
window=$(value window_start_s lock_figures.txt)
need "$window" window_start_s "$settle/lock_figures.txt"

# the model from the same presets and start error, its first reference edge aligned with the run's
error_ps=$(awk -v e="$initial_error" 'BEGIN { print e * 1e12 }')
span_us=$(awk -v a="$first" -v b="$stop" 'BEGIN { print (b - a) * 1e6 + 0.1 }')
"$bin/alymodel" step "$params" --ratio 6 --band "$band" --vctrl "$vctrl" --initial-error-ps "$error_ps" \
  --step-at-us 100 --step-ps 0 --stop-us "$span_us" --trace model_error.txt || fail "the model's run failed"
model_first=$(head -n 1 model_error.txt | cut -d ' ' -f 1)
need "$model_first" "first reference edge" model_error.txt
"$bin/alymeas" compare-start lock_error.txt "$first" model_error.txt "$model_first" "$error_ps" \
  > compare_figures.txt || fail "alymeas compare-start failed"

# count and correction after the start error, and the phases in the judged window or the ten cycles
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
  phases_from="$window"
else
  power=$(value power_mw correction_figures.txt)
  phases_from="$first_cycle"

  # the model from the ten cycles' preset, start error and fb rate
  cycles_vctrl=$(value retuned_vctrl_v "$work/trim/retune.txt")
  need "$cycles_vctrl" retuned_vctrl_v "$work/trim/retune.txt"
  cycles_error=$(value initial_error_s lock.log)
  cycles_stop=$(value stop_s lock.log)
  need "$cycles_error" initial_error_s "$cycles/lock.log"
  need "$cycles_stop" stop_s "$cycles/lock.log"
  cycles_error_ps=$(awk -v e="$cycles_error" 'BEGIN { print e * 1e12 }')
  cycles_span_us=$(awk -v a="$first_cycle" -v b="$cycles_stop" 'BEGIN { print (b - a) * 1e6 + 0.1 }')
  "$bin/alymodel" step "$params" --ratio 6 --band "$band" --vctrl "$cycles_vctrl" --initial-error-ps "$cycles_error_ps" \
    --step-at-us 100 --step-ps 0 --stop-us "$cycles_span_us" --fb-offset-pct "$offset_pct" \
    --trace model_error.txt || fail "the model's run from the ten cycles' start failed"
  model_first=$(head -n 1 model_error.txt | cut -d ' ' -f 1)
  need "$model_first" "first reference edge" "$cycles/model_error.txt"
  "$bin/alymeas" compare-start cycles_error.txt "$first_cycle" model_error.txt "$model_first" "$cycles_error_ps" \
    > compare_figures.txt || fail "alymeas compare-start failed on the ten cycles"
fi
"$bin/alymeas" phases "$SIGNOFF_VDD" 'v(phi1)' 'v(phi2)' "$phases_from" phases.dat \
  > phase_figures.txt || fail "alymeas phases failed on $cycles/phases.dat"

# figures
for name in residual_ps static_phase_error_ps phase_offset_ps settling_ns settled_cycles; do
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
if [ "$plan" = two_runs ]; then
  echo "trim_fb_period_ps = $(value period_before_ps "$work/trim/correction_figures.txt")"
  echo "cycles_preset_vctrl_v = $cycles_vctrl"
fi
if [ "$plan" = whole ]; then
  echo "lock: every figure comes from the whole transistor loop, $edges reference edges after 1 ns of" \
    "start error; spread, static error, power and phi1 over its last 20 cycles, correction over its first" \
    "five, and the model compared with its response to the start error" >&2
else
  echo "lock: spread and static error come from the settling run (oscillator and divider fitted at this" \
    "corner, the rest on transistors, $edges reference edges after 1 ns of start error); power, phi1 and" \
    "correction from ten reference cycles on transistors, started 100 ps off in lock at vctrl retuned from" \
    "a short transistor run of their pre-roll (trim_fb_period_ps, cycles_preset_vctrl_v), with the fb offset" \
    "they started at as correction_start_offset_pct; model_error_pct is the larger of the model against" \
    "the settling run (model_error_settle_pct) and against the ten cycles, the model started at their" \
    "start error and fb offset (model_error_cycles_pct)" >&2
fi
