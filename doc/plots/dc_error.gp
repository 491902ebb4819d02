# DC transfer error before correction: model over the input range, transistor points of mod_dc
# gnuplot -e "folder='data'; out='dc_error.png'" dc_error.gp
set terminal pngcairo size 640,400 font "DejaVu Sans,10"
set output out
set title "Mean-code error against a DC input, before correction"
set xlabel "input (FS)"
set ylabel "|mean code - input| (% FS)"
set xrange [-1:1]
set grid
set key top left noenhanced box opaque
set yrange [0:1.4]
set arrow from -1, 1 to 1, 1 nohead dt 2 lw 1.5
set label "limit" at 0.8, 1.05
set key maxrows 3 width -2
plot folder.'/model_typical.txt' using 1:2 with lines lw 1.5 title "model, typical", \
     folder.'/model_slow.txt' using 1:2 with lines lw 1.5 title "model, slow", \
     folder.'/model_fast.txt' using 1:2 with lines lw 1.5 title "model, fast", \
     folder.'/transistors.txt' using 1:($3 == 0 ? $2 : 1/0) with points pt 7 ps 1.3 lc 1 title "mod_dc, typical", \
     folder.'/transistors.txt' using 1:($3 == 1 ? $2 : 1/0) with points pt 5 ps 1.3 lc 2 title "mod_dc, slow", \
     folder.'/transistors.txt' using 1:($3 == 2 ? $2 : 1/0) with points pt 9 ps 1.5 lc 3 title "mod_dc, fast"
