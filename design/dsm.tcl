# CIFF modulator design inputs
# A plain script of dict set lines, read by secgm/design.tcl in a safe interpreter.

# Loop coefficients, the bulk-driven CIFF paper, Table I
# The circuit draws g = 0, because 0.0002 needs a capacitor ratio near 1:5000.
dict set design loop {a1 0.77 a2 0.22 b1 1 b2 0 b3 1 c1 1 c2 1 g 0.0002}
dict set design g_drawn 0

# Clock, oversampling and band (Hz)
dict set design fs 256e3
dict set design osr 128
dict set design fs_50hz 12.8e3

# Signal ground and full scale (V)
# Full scale is the sine amplitude at 0 dBFS, VREFP - VCM.
dict set design vcm 0.6
dict set design fullscale 0.3
dict set design amp_dbfs -6

# OTA output range about VCM (V), held at every corner
dict set design out_range 0.3

# Integrator gains Cs1/Cf1 and Cs2/Cf2
dict set design k1 0.5
dict set design k2 0.5
