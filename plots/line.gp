# =============================================================================
# line.gp: amplifier and network outputs over one order-8 gain-64 line
# =============================================================================
# gnuplot -e "table='...line_o8g64.txt'; run='...'; output='doc/line_o8g64_tt.png'" plots/line.gp

set terminal pngcairo size 900,420 font ",10" noenhanced
set output output
set title sprintf("Order-8 gain-64 line at tt, col_amp extracted (%s)", run)
set xlabel "time (us)"
set ylabel "voltage (V)"
set key top left
set grid
plot table using ($1*1e6):(column("v(xdut.aout)")) every 5 with lines lw 1 title "col_amp output", \
     table using ($1*1e6):(column("v(xdut.x)")) every 5 with lines lw 2 title "cms_net output", \
     table using ($1*1e6):(column("v(xdut.vcm)")) every 5 with lines dt 2 title "VCM"
