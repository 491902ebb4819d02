# Integrator 1's settling error after the loop's largest step (int1_settle)
# gnuplot -e "data='settle.txt'; edge=2.53e-7; step_mv=360; corner='slow, -40 C'; out='settling.png'" settling.gp
set terminal pngcairo size 640,400 font "DejaVu Sans,10"
set output out
set title sprintf("Integrator 1 settling after a %.0f mV step (%s, extracted DAC array)", step_mv, corner)
set xlabel "time after P1H rises (ns)"
set ylabel "|X1 - final value| (mV)"
set logscale y
set format y "10^{%L}"
set xrange [-2:40]
set yrange [0.01:1000]
set grid
set key top right
plot data using (($1 - edge) * 1e9):(abs($2)) with lines lw 1.5 title "differential X1 error", \
     step_mv / 1000 with lines dt 2 lw 1.5 title "0.1 % of the step"
