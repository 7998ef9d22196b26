# Model INL, DNL and spectrum
# Called as: gnuplot -e "typical='...'; worst='...'; worst_name='...'; spectrum='...'; linearity='...'; output_spectrum='...'" tools/plot_model.gp
set terminal pngcairo size 800,560 font "sans,10" noenhanced

# Plot INL and DNL at typical and at the worst corner
set output linearity
set multiplot layout 2,1
set grid
set xrange [0:2047]
set key top right horizontal
set ylabel "INL (LSB)"
set yrange [-1:1]
set title "Model INL and DNL, slow ramp with 8 conversions a code, noise off"
plot typical using 1:2 with lines linecolor rgb "#1f5fa8" title "tt", \
     worst using 1:2 with lines linecolor rgb "#c0392b" title worst_name
unset title
set xlabel "code"
set ylabel "DNL (LSB)"
set yrange [-0.5:0.5]
plot typical using 1:3 with lines linecolor rgb "#1f5fa8" title "tt", \
     worst using 1:3 with lines linecolor rgb "#c0392b" title worst_name
unset multiplot

# Plot the spectrum of the 4096-conversion sine at typical
set output output_spectrum
set size 1,1
set xlabel "frequency (conversion rate / 4096)"
set ylabel "power (dB of full scale)"
set xrange [0:2048]
set yrange [-140:0]
set key off
set title "Model output spectrum at tt, 127 cycles in 4096 conversions at -0.45 dBFS, noise on"
plot spectrum using 1:2 with lines linecolor rgb "#1f5fa8"
