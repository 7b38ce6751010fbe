# Ideal CIFF loop plots: spectrum and SNDR against amplitude
set terminal pngcairo size 800,420 font "sans,9" noenhanced
set grid
set key font "sans,8"

# Spectrum at -6 dBFS
set output "doc/plots/loop_psd.png"
set title "Ideal loop, -6 dBFS, N 65536, Hann, fs 256 kHz (bin/secgm loop)"
set logscale x
set xrange [10:128000]
set yrange [-180:10]
set xlabel "frequency (Hz)"
set ylabel "dB, a full-scale tone at 0 dB"
set arrow 1 from 1000, graph 0 to 1000, graph 1 nohead dashtype 2
set label 1 "band edge 1 kHz" at 1100, -170
set key bottom right
plot sprintf("%s/psd_g0.txt", dat) using 1:2 with lines lw 1 lc rgb "#999999" title "g = 0", \
     sprintf("%s/psd_g.txt", dat) using 1:2 with lines lw 1 lc rgb "#1f4e9c" title "g = 0.0002"

# SNDR against input amplitude
set output "doc/plots/loop_sweep.png"
set title "Ideal loop, SNDR against amplitude, N 65536, fs 256 kHz, band 1 kHz (bin/secgm sweep)"
unset logscale x
unset arrow 1
unset label 1
set xrange [-120:0]
set yrange [-40:100]
set xlabel "input amplitude (dBFS)"
set ylabel "SNDR (dB)"
set key top left
set arrow 2 from -6, graph 0 to -6, graph 1 nohead dashtype 2
plot sprintf("%s/sweep_g0.txt", dat) using 1:2 with linespoints pt 7 ps 0.5 lc rgb "#999999" title "g = 0", \
     sprintf("%s/sweep_g.txt", dat) using 1:2 with linespoints pt 7 ps 0.5 lc rgb "#1f4e9c" title "g = 0.0002"
