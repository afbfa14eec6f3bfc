# =============================================================================
# noise_orders.gp: input noise of CDS and CMS orders 2 to 8
# =============================================================================
# gnuplot -e "table='build/plots/noise_orders.txt'; run='...'; output='doc/noise_orders.png'" plots/noise_orders.gp

set terminal pngcairo size 640,400 font ",9" noenhanced
set output output
set title sprintf("Input-referred noise at gain 64, CDS and CMS (%s)", run)
set ylabel "input-referred noise (uV rms)"
set yrange [0:*]
set offsets 0, 0, graph 0.12, 0
set xrange [-0.6:4.6]
set grid ytics
set key top left horizontal

set style data histogram
set style histogram clustered gap 1
set style fill solid 0.8 border -1
set boxwidth 0.9

# The order-8 bar of each corner carries its noise below plain CDS
set label 1 "Estimate from .noise weighted by the CMS transfer function, plus kT/C. Labels give order 8 against CDS." \
    at graph 0.0, graph -0.12 font ",8"
set bmargin 4
plot table using 3:xtic(2) title "CDS", \
     table using 4 title "order 2", \
     table using 5 title "order 4", \
     table using 6 title "order 8", \
     table using ($1 + 0.3):($5 + 3):(sprintf("-%.0f%%", 100 * (1 - $6 / $3))) with labels font ",8" notitle
