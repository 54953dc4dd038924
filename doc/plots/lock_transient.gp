# usage: gnuplot -e "run='RUN_FOLDER'" lock_transient.gp
set terminal pngcairo size 900,560 font "sans,10" noenhanced
set output "doc/lock_transient.png"
set multiplot layout 2,1 title "lock transient, divide by 4, typical (transistors, ramp core extracted, lock_typical bench)"
set grid
set xlabel "time (us)"
set ylabel "phase error at the detector (ps)"
plot run."/lock_error.txt" using 1:2 skip 1 with linespoints pointtype 7 pointsize 0.4 notitle
set ylabel "vctrl (V)"
plot run."/lock.dat" using ($1*1e6):5 every 20 skip 1 with lines notitle
unset multiplot
