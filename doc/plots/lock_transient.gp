# usage: gnuplot -e "run='RUN_FOLDER'; out='PNG'; source='RUN_NAME'" lock_transient.gp
set terminal pngcairo size 900,560 font "sans,10" noenhanced
set output out
set multiplot layout 2,1 title "lock transient, divide by 4, typical: schematic with extracted ramp core, lock_typical bench\n".source
set grid
set xlabel "time (us)"
set ylabel "phase error at the detector (ps)"
plot run."/lock_error.txt" using 1:2 skip 1 with linespoints pointtype 7 pointsize 0.4 notitle
set ylabel "vctrl (V)"
plot run."/lock.dat" using ($1*1e6):5 every 20 skip 1 with lines notitle
unset multiplot
