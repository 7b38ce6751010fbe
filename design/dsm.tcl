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

# Specification target and the margin that sizing keeps (dB)
dict set design sndr_target 60
dict set design sndr_margin 6

# Non-overlap of the clock phases (s)
# A planning bound, ten times the least that the phase rules ask, until the clock
# generator gives its own figure.
dict set design nonoverlap 100e-9

# OTA1 bias current from IBIAS (A)
dict set design ibias 0.5e-6

# OTA1 input common mode VCMI per corner (V)
# Each value puts the input pair's bulk-source forward bias near 0.20 V at that corner,
# from design/ota1_vcmi.sp (`make gmid`), rounded to 1 mV. The on-chip replica sgm_vcmi
# will take over.
dict set design vcmi {tt 0.639 ss_cold 0.749 ss_hot 0.538 ff_cold 0.723 ff_hot 0.511}

# First-integrator capacitors and loads (F)
# cl_phi1 is Cs2 0.25 pF plus the adder's Ca1 0.154 pF in series with about 0.2 pF.
# cpin and cpout are switch and wire parasitics on INN and OUT. cload is the
# specification's open-loop load.
dict set design cs1 0.5e-12
dict set design cf1 1e-12
dict set design cs2 0.25e-12
dict set design cl_phi1 0.35e-12
dict set design cpin 0.05e-12
dict set design cpout 0.05e-12
dict set design cload 1e-12
