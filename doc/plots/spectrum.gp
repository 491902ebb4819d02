# Corrected output spectrum of the model at -3 dBFS (model bench)
# gnuplot -e "data='spectrum.txt'; label='typical, no mismatch'; sndr='64.4'; out='spectrum.png'" spectrum.gp
set terminal pngcairo size 640,400 font "DejaVu Sans,10"
set output out
set title sprintf("Output spectrum after correction, -3 dBFS tone (model, %s)", label)
set xlabel "frequency (MHz)"
set ylabel "power per bin (dBFS, Hann window, 65536 points)"
set logscale x
set xrange [0.01:20]
set yrange [-160:0]
set grid
set arrow from 1, graph 0 to 1, graph 1 nohead dt 2 lw 1.5
set label "band edge" at 1.08, -10
set label sprintf("SNDR %.1f dB in the 1 MHz band", real(sndr)) at 0.015, -20
plot data using 1:2 with lines lw 1 notitle
