# Characterisation plots of one device at tt, 27 C
set terminal pngcairo size 800,600 font "sans,9" noenhanced
set output png
set multiplot layout 2,2 title sprintf("%s, one finger, tt 27 C, VDS 0.6 V (secgm tables)", dev)
set grid
set key top right font "sans,8"
set xlabel "gm/ID (1/V)"
lengths = "0.15 0.5 1 2 8"
biases = "-0.3 -0.2 -0.1 0 0.4 1"
ratios = "8 12 16 20"

# ID/W against gm/ID
set ylabel "ID/W (A/um)"
set logscale y
set format y "%.0e"
plot for [i=0:4] sprintf("%s/%s_l.dat", dat, dev) index i using 1:2 with lines lw 1.5 title "L ".word(lengths, i+1)." um"

# fT against gm/ID
set ylabel "fT (Hz)"
plot for [i=0:4] sprintf("%s/%s_l.dat", dat, dev) index i using 1:3 with lines lw 1.5 title "L ".word(lengths, i+1)." um"

# gmb/ID against gm/ID
unset logscale y
set format y "%g"
set ylabel "gmb/ID (1/V), L 1 um"
set key top left
plot for [i=0:5] sprintf("%s/%s_vsb.dat", dat, dev) index i using 1:2 with lines lw 1.5 title "VSB ".word(biases, i+1)." V"

# gm/gds against L
set xlabel "L (um)"
set ylabel "gm/gds, VSB 0"
set logscale x
set key top left
plot for [i=0:3] sprintf("%s/%s_gain.dat", dat, dev) index i using 1:2 with linespoints lw 1.5 pt 7 ps 0.5 title "gm/ID ".word(ratios, i+1)
unset multiplot
