# usage: gnuplot -e "run='RUN_FOLDER'; corner='typical'; out='PNG'; source='RUN_NAME'" tuning_curves.gp
set terminal pngcairo size 760,560 font "sans,10" noenhanced
set output out
set title "oscillator tuning by band, ".corner.": schematic with extracted ramp core, vco bench, circled points from transients\n".source
set grid
set xlabel "vctrl (V)"
set ylabel "frequency (MHz)"
set key outside right
plot for [band=0:15] run."/band_points.txt" using 2:($1==band ? $3 : 1/0) skip 1 with linespoints pointtype 7 pointsize 0.5 title sprintf("band %d", band), \
     run."/band_points.txt" using 2:($5==1 ? $3 : 1/0) skip 1 with points pointtype 6 pointsize 1.5 lc rgb "black" title "transient"
