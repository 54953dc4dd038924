#!/bin/sh
set -eu

: "${SIGNOFF_DIR:?jitter: SIGNOFF_DIR is not set}"
: "${SIGNOFF_HEADER:?jitter: SIGNOFF_HEADER is not set}"
: "${SIGNOFF_NETLIST:?jitter: SIGNOFF_NETLIST is not set}"
root=$(pwd)
dir=$SIGNOFF_DIR
model="$root/build/bin/alymodel"

# lock point at divide by 6 from the fitted model
"$model" jitter-point "$dir/model.params" > "$dir/jitter_point.spice" || {
  echo "jitter: no lock point from $dir/model.params" >&2
  exit 1
}

# inner nets of the core that are kicked or held
inner="vco_a vco_b vco_sink_a vco_sink_b pg1_a pg1_sink_a phase xvco_latch.xdetect_a.sense xvco_latch.xdetect_b.sense xvco_latch.set_a xpg1_latch.xdetect_a.sense"
. benches/core_nets.sh
core_nets xcore $inner || { echo "jitter: the netlist cannot take the kicks" >&2; exit 1; }

# whether the kicks and holds reached the extracted core (1) or the schematic (0)
echo "jitter_core_extracted = $extracted"

# charge kicks, three cycles each, phases stepped by 1/24 of a cycle over 1.25 cycles
# The kicks follow the model's cycle, so an oscillator off it by 0.2% (the one-level latch at slow)
# drifts them by a sixth of a cycle over 24 kicks. 30 kicks cover a cycle for errors up to 0.28%.
# 1 fC moves a ramp by under 10 mV and its edge by 8 ps; the small sense and latch nets get 2 fC so
# that their shifts stand well clear of the 0.1 ps timing floor of 200 steps a cycle.
awk -v per_node=30 -v step=24 -v dir="$dir" '
  /^\.param/ { for (i = 2; i <= NF; ++i) { split($i, pair, "="); value[pair[1]] = pair[2] } }
  END {
    n = split("vco_ramp:xcore.vco_a:oscillator:1 vco_sense:xcore.xvco_latch.xdetect_a.sense:oscillator:2 vco_set:xcore.xvco_latch.set_a:oscillator:2 vco_phase:xcore.phase:oscillator:2 pg_ramp:xcore.pg1_a:phase:1 pg_sense:xcore.xpg1_latch.xdetect_a.sense:phase:2", nodes, " ")
    cycle = value["cycle"]; width = 20e-12
    # eight time constants of the sink gate line after en, as in the ramp fit
    settle = 8/(2*3.14159265*9e6*sqrt(value["itune"]/50e-6))
    start = settle + 2*cycle
    printf ".param stop=%.9g\n", start + (3*n*per_node + 2)*cycle > (dir "/jitter_kicks.spice")
    slot = 0
    for (i = 1; i <= n; ++i) {
      split(nodes[i], part, ":")
      charge = part[4]*1e-15
      line = sprintf("ikick_%s 0 %s pwl(0 0", part[1], part[2])
      for (k = 0; k < per_node; ++k) {
        t = start + 3*slot*cycle + (k + 0.5)/step*cycle
        line = line sprintf(" %.12g 0 %.12g %.6g %.12g 0", t, t + width/2, 2*charge/width, t + width)
        printf "%s %s %.12g %.6g\n", part[1], part[3], t + width/2, charge > (dir "/kicks.txt")
        ++slot
      }
      print line ")" > (dir "/jitter_kicks.spice")
    }
  }' "$dir/jitter_point.spice"
rename < "$dir/jitter_kicks.spice" > "$dir/jitter_kicks.tmp" && mv "$dir/jitter_kicks.tmp" "$dir/jitter_kicks.spice"

# decks with the corner's models and cells
for name in isf noise; do
  {
    head -n 1 "benches/jitter_$name.sp"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    cat benches/driver.spice
    tail -n +2 "benches/jitter_$name.sp" | grep -v '^\.include cells/'
  } | rename > "$dir/jitter_$name.sp"
done

# the two decks side by side, each with its own log
cd "$dir"
rm -f isf_waveform.txt noise_*.raw phase_noise.txt
ngspice -b jitter_isf.sp > jitter_isf.log 2>&1 &
isf=$!
ngspice -b jitter_noise.sp > jitter_noise.log 2>&1 &
noise=$!
failed=0
for run in isf:$isf noise:$noise; do
  name=${run%%:*}
  status=0
  wait "${run#*:}" || status=$?
  if [ "$status" -ne 0 ] || grep -qi '^error\|simulation interrupted\|no convergence\|could not find\|unknown subckt' "jitter_$name.log"; then
    echo "jitter: jitter_$name failed (exit $status), see $dir/jitter_$name.log" >&2
    failed=1
  fi
done
[ "$failed" -eq 0 ] || exit 1

"$model" jitter model.params isf_waveform.txt kicks.txt . phase_noise.txt > jitter.log 2>&1 || {
  echo "jitter: the estimate failed, see $dir/jitter.log" >&2
  exit 1
}
grep -E '^[a-z0-9_]+ = ' jitter.log
