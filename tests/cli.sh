#!/usr/bin/env bash
set -u
meas=${1:-build/bin/alymeas}
cases=tests/cases
. "$(dirname "$0")/expect.sh"

if [ ! -x "$meas" ]; then
  echo "cli: $meas is no executable"
  exit 1
fi

# tuning
expect "overlap of the band table" "overlap_pct = 66.6667" "$meas" tuning $cases/band_points.txt
expect "lowest band frequency" "f_low_mhz = 150" "$meas" tuning $cases/band_points.txt
expect "highest band frequency" "f_high_mhz = 510" "$meas" tuning $cases/band_points.txt
expect "a garbled band table" "exit 1" "$meas" tuning $cases/band_points_garbled.txt
expect "a band table without band 15" "exit 1" "$meas" tuning $cases/band_points_short.txt
expect "a missing band table" "exit 1" "$meas" tuning $cases/no_such_file.txt

# lock
expect "residual of a locked run" "residual_ps = 0" "$meas" lock $cases/lock_locked.dat 1.8 'v(ref)' 'v(fb)'
expect "offset of a locked run" "phase_offset_ps = 30" "$meas" lock $cases/lock_locked.dat 1.8 'v(ref)' 'v(fb)'
expect "fb and ref swapped" "phase_offset_ps = -30" "$meas" lock $cases/lock_locked.dat 1.8 'v(fb)' 'v(ref)'
expect "fb stopped after 80 of 120 cycles" "exit 1" "$meas" lock $cases/lock_fb_stopped.dat 1.8 'v(ref)' 'v(fb)'
expect "a lock run too short to judge" "exit 1" "$meas" lock $cases/lock_short.dat 1.8 'v(ref)' 'v(fb)'
expect "a lock file with a long row" "exit 1" "$meas" lock $cases/lock_garbled.dat 1.8 'v(ref)' 'v(fb)'
expect "an absent column" "exit 1" "$meas" lock $cases/lock_short.dat 1.8 'v(ref)' 'v(nothing)'

# phases: the worst of two files, given in both orders
phases=("$meas" phases 1.8 'v(phi1)' 'v(phi2)' 0.1e-9)
expect "skewed file's spacing" "phases_skewed_edge_spacing_pct = 0.600409" "${phases[@]}" $cases/phases_skewed.dat
expect "narrow file's gap" "phases_narrow_gap_ps = 518.66" "${phases[@]}" $cases/phases_narrow.dat
expect "worst spacing, skewed first" "edge_spacing_pct = 0.600409" "${phases[@]}" $cases/phases_skewed.dat $cases/phases_narrow.dat
expect "worst spacing, skewed last" "edge_spacing_pct = 0.600409" "${phases[@]}" $cases/phases_narrow.dat $cases/phases_skewed.dat
expect "worst gap, narrow first" "gap_ps = 518.66" "${phases[@]}" $cases/phases_narrow.dat $cases/phases_skewed.dat
expect "worst gap, narrow last" "gap_ps = 518.66" "${phases[@]}" $cases/phases_skewed.dat $cases/phases_narrow.dat
# a run written here: sixteen reference cycles from 20 ns, fb with the first four and then leading by
# 1000 ps halving each cycle, 2 mA from a 1.8 V supply
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
awk 'function pulse(d) {
       if (d < 0 || d >= 10.1e-9) return 0
       if (d < 100e-12) return 1.8 * d / 100e-12
       if (d < 10e-9) return 1.8
       return 1.8 * (1 - (d - 10e-9) / 100e-12)
     }
     BEGIN {
       print "time v(ref) v(fb) i(vsupply)"
       for (i = 0; i <= 34000; ++i) {
         t = i * 10e-12; ref = 0; fb = 0
         for (k = 0; k < 16; ++k) {
           edge = 20e-9 + k * 20e-9
           ref += pulse(t - edge)
           fb += pulse(t - edge + (k < 4 ? 0 : 1000e-12 * 0.5 ^ (k - 4)))
         }
         printf "%.6e %.6f %.6f -2e-3\n", t, ref, fb
       }
     }' > "$scratch/decay.dat"
expect "correction of a halving error" "correction_pct = 19.375" "$meas" correction "$scratch/decay.dat" 1.8 'v(ref)' 'v(fb)' 'i(vsupply)' 100e-9 10
expect "start error of a leading fb" "start_error_ps = -1000" "$meas" correction "$scratch/decay.dat" 1.8 'v(ref)' 'v(fb)' 'i(vsupply)' 100e-9 10
expect "correction with ref and fb swapped" "start_error_ps = 1000" "$meas" correction "$scratch/decay.dat" 1.8 'v(fb)' 'v(ref)' 'i(vsupply)' 100e-9 10
expect "power over the correction window" "power_mw = 3.6" "$meas" correction "$scratch/decay.dat" 1.8 'v(ref)' 'v(fb)' 'i(vsupply)' 100e-9 10
"$meas" correction "$scratch/decay.dat" 1.8 'v(ref)' 'v(fb)' 'i(vsupply)' 100e-9 10 --trace "$scratch/correction.txt" > /dev/null
expect "first edge of the correction trace" "0.10005 -1000" sed -n 2p "$scratch/correction.txt"
expect "ten edges in the correction trace" "11" awk 'END { print NR }' "$scratch/correction.txt"
expect "a correction trace option without its file" "exit 2" "$meas" correction "$scratch/decay.dat" 1.8 'v(ref)' 'v(fb)' 'i(vsupply)' 100e-9 10 --trace
expect "a locked run has nothing to correct" "exit 1" "$meas" correction "$scratch/decay.dat" 1.8 'v(ref)' 'v(ref)' 'i(vsupply)' 100e-9 10
expect "a correction with no pre-roll before it" "exit 1" "$meas" correction "$scratch/decay.dat" 1.8 'v(ref)' 'v(fb)' 'i(vsupply)' 20e-9 10
expect "a correction window past the data" "exit 1" "$meas" correction $cases/lock_short.dat 1.8 'v(ref)' 'v(fb)' 'v(ref)' 0 20
expect "a correction count that is no whole number" "exit 1" "$meas" correction $cases/lock_locked.dat 1.8 'v(ref)' 'v(fb)' 'v(ref)' 0 2.5
expect "a garbled correction file" "exit 1" "$meas" correction $cases/lock_garbled.dat 1.8 'v(ref)' 'v(fb)' 'v(ref)' 0 10
expect "a correction without its supply column" "exit 1" "$meas" correction $cases/lock_locked.dat 1.8 'v(ref)' 'v(fb)' 'i(v)' 0 10
expect "a vdd that is no number" "exit 1" "$meas" phases 1.8x 'v(ref)' 'v(fb)' 0 $cases/lock_short.dat

# settling: eight pre-roll cycles from 20 ns, then fb leading by 1000 ps falling by 0.8 a cycle, or by
# 1000 ps with a 45-cycle time constant, over 150 cycles; one pulse a cycle, sampled every 25 ps
for tail in 0.8 45; do
  awk -v tail=$tail 'function pulse(d) {
         if (d < 0 || d >= 10.1e-9) return 0
         if (d < 100e-12) return 1.8 * d / 100e-12
         if (d < 10e-9) return 1.8
         return 1.8 * (1 - (d - 10e-9) / 100e-12)
       }
       BEGIN {
         print "time v(ref) v(fb) i(vsupply)"
         for (i = 0; i <= 127000; ++i) {
           t = i * 25e-12; ref = 0; fb = 0
           k = int((t - 20e-9) / 20e-9)
           for (j = k - 1; j <= k + 1; ++j) {
             if (j < 0 || j >= 158) continue
             edge = 20e-9 + j * 20e-9
             n = j - 8
             error = n < 0 ? 0 : (tail < 1 ? 1000e-12 * tail ^ n : 1000e-12 * exp(-n / tail))
             ref += pulse(t - edge)
             fb += pulse(t - edge + error)
           }
           printf "%.6e %.6f %.6f -2e-3\n", t, ref, fb
         }
       }' > "$scratch/settle_$tail.dat"
done
settled=("$meas" lock "$scratch/settle_0.8.dat" 1.8 'v(ref)' 'v(fb)' 'i(vsupply)')
expect "cycles to settle within 5 ps" "settled_cycles = 24" "${settled[@]}" --settle-from 180e-9
expect "settling time" "settling_ns = 480" "${settled[@]}" --settle-from 180e-9
expect "start error of the settling run" "initial_error_ps = -1000" "${settled[@]}" --settle-from 180e-9
expect "the judged window's first edge" "window_start_s = 2.78005e-06" "${settled[@]}" --settle-from 180e-9
expect "a tail still moving in the judged window" "exit 1" "$meas" lock "$scratch/settle_45.dat" 1.8 'v(ref)' 'v(fb)' --settle-from 180e-9
expect "a start between reference edges" "exit 1" "${settled[@]}" --settle-from 190e-9
expect "a start that is no number" "exit 1" "${settled[@]}" --settle-from 180ns

# the closed-loop benches' own call (benches/lock_figures.sh) with a 1 ps band: eight pre-roll cycles
# from 20 ns, then fb leading by 100 ps falling with a 5-cycle time constant over 80 cycles, or the same
# with the last 30 cycles drifting 2 ps a cycle
for drift in 0 2; do
  mkdir -p "$scratch/drift_$drift"
  awk -v drift=$drift 'function pulse(d) {
         if (d < 0 || d >= 10.1e-9) return 0
         if (d < 100e-12) return 1.8 * d / 100e-12
         if (d < 10e-9) return 1.8
         return 1.8 * (1 - (d - 10e-9) / 100e-12)
       }
       BEGIN {
         print "time v(ref_in) v(fb) i(vsupply)"
         for (i = 0; i <= 71200; ++i) {
           t = i * 25e-12; ref = 0; fb = 0
           k = int((t - 20e-9) / 20e-9)
           for (j = k - 1; j <= k + 1; ++j) {
             if (j < 0 || j >= 88) continue
             edge = 20e-9 + j * 20e-9
             n = j - 8
             error = n < 0 ? 0 : 100e-12 * exp(-n / 5) + (n >= 50 ? drift * 1e-12 * (n - 49) : 0)
             ref += pulse(t - edge)
             fb += pulse(t - edge + error)
           }
           printf "%.6e %.6f %.6f -2e-3\n", t, ref, fb
         }
       }' > "$scratch/drift_$drift/lock.dat"
done
figures_of() {
  sh benches/lock_figures.sh "$@" && cat "$1/lock_figures.txt"
}
expect "cycles to settle within 1 ps" "settled_cycles = 24" figures_of "$scratch/drift_0" 1.8 180e-9 1
expect "the band of the benches' call" "settling_band_ps = 1" figures_of "$scratch/drift_0" 1.8 180e-9 1
expect "a window drifting 2 ps a cycle" "exit 1" figures_of "$scratch/drift_2" 1.8 180e-9 1
expect "a settled run judged from a start off its edges" "exit 1" figures_of "$scratch/drift_0" 1.8 190e-9 1
expect "a band that is no number" "exit 1" figures_of "$scratch/drift_0" 1.8 180e-9 1ps
expect "a band of 0 ps" "exit 1" figures_of "$scratch/drift_0" 1.8 180e-9 0
expect "a run folder without its lock.dat" "exit 1" figures_of "$scratch" 1.8 180e-9 1
expect "a band without a start" "exit 2" "$meas" lock "$scratch/drift_0/lock.dat" 1.8 'v(ref_in)' 'v(fb)' --settle-band-ps 1

# rate: fb at 50 MHz from 20 ns and phi1 at 300 MHz, both with 100 ps edges, or with one of phi1's
# pulses missing in the third or fifth fb period
for missing in none 2 4; do
  awk -v missing=$missing 'function pulse(d, high) {
         if (d < 0 || d >= high + 100e-12) return 0
         if (d < 100e-12) return 1.8 * d / 100e-12
         if (d < high) return 1.8
         return 1.8 * (1 - (d - high) / 100e-12)
       }
       BEGIN {
         print "time v(phi1) v(fb)"
         for (i = 0; i <= 8000; ++i) {
           t = i * 25e-12
           j = int((t - 20e-9) / 20e-9)
           p = int((t - 20e-9) / (20e-9 / 6))
           fb = t < 20e-9 ? 0 : pulse(t - 20e-9 - j * 20e-9, 10e-9)
           phi = t < 20e-9 || (j == missing && p == 6 * j + 3) ? 0 : pulse(t - 20e-9 - p * 20e-9 / 6, 10e-9 / 6 - 100e-12)
           printf "%.6e %.6f %.6f\n", t, phi, fb
         }
       }' > "$scratch/rate_$missing.dat"
done
rate=("$meas" rate "$scratch/rate_none.dat" 1.8 'v(phi1)' 'v(fb)')
expect "phi1 at 300 MHz" "phase_mhz = 300" "${rate[@]}" 120e-9 3
expect "six phi periods in each fb period" "phase_periods_per_fb_min = 6" "${rate[@]}" 120e-9 3
expect "six phi periods at most" "phase_periods_per_fb_max = 6" "${rate[@]}" 120e-9 3
expect "the rate window's first fb edge" "rate_window_start_s = 6.005e-08" "${rate[@]}" 120e-9 3
expect "fb taken for the phase" "exit 1" "$meas" rate "$scratch/rate_none.dat" 1.8 'v(fb)' 'v(phi1)' 120e-9 3
expect "a missing pulse in the window's first period" "phase_periods_per_fb_min = 5" "$meas" rate "$scratch/rate_2.dat" 1.8 'v(phi1)' 'v(fb)' 120e-9 3
expect "a missing pulse in the window's last period" "phase_periods_per_fb_min = 5" "$meas" rate "$scratch/rate_4.dat" 1.8 'v(phi1)' 'v(fb)' 120e-9 3
expect "a missing pulse before the window" "phase_periods_per_fb_min = 6" "$meas" rate "$scratch/rate_2.dat" 1.8 'v(phi1)' 'v(fb)' 160e-9 2
expect "more periods than the data holds" "exit 1" "${rate[@]}" 120e-9 6
expect "a stop between fb edges" "exit 1" "${rate[@]}" 130e-9 3
expect "a stop past the data" "exit 1" "${rate[@]}" 400e-9 3
expect "a count that is no whole number" "exit 1" "${rate[@]}" 120e-9 2.5
expect "a rate without its fb column" "exit 1" "$meas" rate "$scratch/rate_none.dat" 1.8 'v(phi1)' 'v(ref)' 120e-9 3
expect "a garbled rate file" "exit 1" "$meas" rate $cases/lock_garbled.dat 1.8 'v(ref)' 'v(fb)' 120e-9 3
expect "a short rate command" "exit 2" "${rate[@]}" 120e-9

# compare-start: the settled run's own trace against a model trace 30 ps apart at its fifth edge
"${settled[@]}" --settle-from 180e-9 --trace "$scratch/start_transistor.txt" > /dev/null
awk 'NR > 9 { printf "%.12g %.12g\n", $1 * 1e-6 + 5e-9, -($2 + (NR == 14 ? 30 : 0)) * 1e-12 }' \
  "$scratch/start_transistor.txt" > "$scratch/start_model.txt"
start=("$meas" compare-start "$scratch/start_transistor.txt" 180e-9 "$scratch/start_model.txt" 185e-9)
expect "model against the settling run" "model_error_pct = 3" "${start[@]}" 1000
expect "the bump's edge from the start" "worst_cycle = 5" "${start[@]}" 1000
expect "a start error of the wrong sign" "exit 1" "${start[@]}" -1000
expect "a garbled model trace from the start" "exit 1" "$meas" compare-start "$scratch/start_transistor.txt" 180e-9 $cases/compare_model_garbled.txt 185e-9 1000
expect "a missing transistor trace" "exit 1" "$meas" compare-start $cases/no_such_file.txt 180e-9 "$scratch/start_model.txt" 185e-9 1000
expect "a short compare-start command" "exit 2" "$meas" compare-start "$scratch/start_transistor.txt" 180e-9 "$scratch/start_model.txt" 185e-9

# spur
expect "a spur window of zero periods" "exit 1" "$meas" spur $cases/lock_locked.dat 'v(ref)' 50e6 80e6 0
expect "a spur window of part of a period" "exit 1" "$meas" spur $cases/lock_locked.dat 'v(ref)' 50e6 80e6 2.5

# gate and its toggles
gate=("$meas" gate 1.8 'v(in)' 'v(gate_en)' 'v(out)')
expect "a missing gate file" "exit 1" "${gate[@]}" $cases/no_such_file.dat
expect "a gate file without its columns" "exit 1" "${gate[@]}" $cases/lock_locked.dat
expect "a garbled gate file" "exit 1" "${gate[@]}" $cases/lock_garbled.dat
expect "a gate check without files" "exit 2" "${gate[@]}"
expect "a deck without the seeded toggles" "exit 1" "$meas" toggles --check benches/clock_buffer_power_up.sp
expect "a missing deck" "exit 1" "$meas" toggles --check benches/no_such_deck.sp
expect "the toggles' first line" "venable enable_source 0 pwl(" "$meas" toggles

# compare: a 50 ps bump on the model's answer to a 1 ns step
transistor=$cases/compare_transistor.txt
model=$cases/compare_model.txt
expect "model against transistors" "model_error_pct = 5" "$meas" compare $transistor 195e-9 $model 198e-9 1000
expect "the bump's edge" "worst_cycle = 4" "$meas" compare $transistor 195e-9 $model 198e-9 1000
expect "traces swapped" "exit 1" "$meas" compare $model 198e-9 $transistor 195e-9 1000
expect "a step twice too large" "exit 1" "$meas" compare $transistor 195e-9 $model 198e-9 2000
expect "a garbled model trace" "exit 1" "$meas" compare $transistor 195e-9 $cases/compare_model_garbled.txt 198e-9 1000
expect "a missing model trace" "exit 1" "$meas" compare $transistor 195e-9 $cases/no_such_file.txt 198e-9 1000
expect "a step time that is no number" "exit 1" "$meas" compare $transistor 195ns $model 198e-9 1000
expect "a short compare command" "exit 2" "$meas" compare $transistor 195e-9 $model 198e-9

expect "no command" "exit 2" "$meas"
expect "an unknown command" "exit 2" "$meas" nocommand

echo "cli: $passed passed, $failed failed"
[ $failed -eq 0 ]
