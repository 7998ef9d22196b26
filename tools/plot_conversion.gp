# Integrator outputs over one conversion
# Called as: gnuplot -e "trace='...'; output='...'" tools/plot_conversion.gp
set terminal pngcairo size 800,420 font "sans,10"
set output output
set xlabel "time (us)"
set ylabel "output (V)"
set grid
set key bottom center horizontal
set title "Integrator outputs over one +0.7 V conversion at tt, extracted core"
set xrange [0:56.5]
set yrange [0.3:1.5]
set arrow from 53.2,0.3 to 53.2,1.5 nohead dashtype 2 linecolor rgb "gray50"
set label "cyclic" at 53.4,1.45 font "sans,8"
plot trace using ($1*1e6):2 with lines linecolor rgb "#1f5fa8" title "VOUTP", \
     trace using ($1*1e6):3 with lines linecolor rgb "#c0392b" title "VOUTN"
