# usage: gnuplot -e "run='RUN_FOLDER'; out='PNG'; source='RUN_NAME'" phase_noise.gp
# reads phase_noise.txt from the model bench's jitter estimate at slow
set terminal pngcairo size 760,560 font "sans,10" noenhanced
set output out
set title "phase noise by block at 300 MHz (divide by 6), slow corner\nmodel estimate from ISF kicks and .noise, ramp core extracted, model bench\n".source
set grid
set logscale x
set format x "%.0s%c"
set xrange [1e3:1e8]
set yrange [-170:-80]
set xlabel "offset (Hz)"
set ylabel "L (dBc/Hz)"
set key outside right
set arrow from 1e4, graph 0 to 1e4, graph 1 nohead dashtype 2 lc rgb "gray40"
set arrow from 25e6, graph 0 to 25e6, graph 1 nohead dashtype 2 lc rgb "gray40"
file = run."/phase_noise.txt"
plot for [column=2:7] file using 1:column with lines linewidth 1.5 title columnhead(column), \
     file using 1:8 with lines linewidth 2.5 lc rgb "black" title "total"
