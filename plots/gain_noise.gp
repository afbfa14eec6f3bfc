# =============================================================================
# gain_noise.gp: column gain error and noise over the corners
# =============================================================================
# gnuplot -e "table='build/plots/gain_noise.txt'; run='...'; output='doc/gain_noise.png'" plots/gain_noise.gp

set terminal pngcairo size 640,400 font ",9" noenhanced
set output output
set multiplot layout 1,2 title sprintf("Column gain error and input noise by corner (%s)", run)

set style data linespoints
set grid ytics
set xrange [-0.5:4.5]
set yrange [0:*]
set key top left

# gain error at both gains
set ylabel "gain error from nominal (%)"
plot table using 1:3:xtic(2) pt 7 title "gain 16", \
     table using 1:4 pt 5 title "gain 64"

# order-8 noise at gain 64
set ylabel "input-referred noise (uV rms)"
set label 1 "estimate from .noise weighted by\nthe CMS transfer function, plus kT/C" at graph 0.04, graph 0.12
plot table using 1:5:xtic(2) pt 7 lc 3 title "order 8, gain 64"

unset multiplot
