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
# Full scale is the sine amplitude at 0 dBFS, VREFP - VCM. The design takes 0.45 V, not the
# plan's 0.3 V: the 72 dB goal leaves 24 uV of noise room at 0.3 V, which no OTA1 within
# 8 uA reaches, and 36 uV at 0.45 V (doc/ota1-sizing.md). VREFP and VREFN are then 1.05
# and 0.15 V.
dict set design vcm 0.6
dict set design fullscale 0.45
dict set design amp_dbfs -6

# OTA output range about VCM (V), held at every corner
dict set design out_range 0.3

# Integrator gains Cs1/Cf1 and Cs2/Cf2
# k1 is Cs1/Cf1 = 0.5/1.1, which keeps x1's peak at -6 dBFS, 1.464 full scales, inside
# the output range at 0.45 V of full scale.
dict set design k1 0.454545454545
dict set design k2 0.5

# Design goal: SNDR at -6 dBFS per corner (dB)
# The specification's stretch row is 70 dB; the design keeps 2 dB more at tt. The binding
# row is 60 dB.
dict set design sndr_goal {tt 72 ss_cold 70 ss_hot 70 ff_cold 70 ff_hot 70}

# Non-overlap of the clock phases (s)
# A planning bound, ten times the least that the phase rules ask, until the clock
# generator gives its own figure.
dict set design nonoverlap 100e-9

# OTA1 bias current from IBIAS (A)
dict set design ibias 0.5e-6

# OTA sizing choices for bin/secgm size ota1 and ota2
#   l             gate lengths (um): pair, current sources (bias, tail, XMP3), mirror and
#                 second stage; 0.58 um is the layout's floor
#   pair_idw      the pair's current density (nA/um): its gates sit at VSS, so the density
#                 sets its inversion level, and its gm/ID barely moves in weak inversion
#   gm_id         gm/ID (S/A) at tt that sets the mirror's and second stage's current
#                 densities, so their fingers
#   bias_fingers  fingers of the bias diode, which carries IBIAS; its mismatch moves the
#                 tail and XMP3 together, so it sets most of the current's and the UGF's
#                 spread, and 4 fingers take about 1/sqrt(2) of the spread of 2
#   tail_step     the tail grows in this many fingers (a fault cuts a quarter of it, R10)
#   stage2_max    most fingers of XMP3
#   ugf_layout    the layout's share of the UGF margin: the predicted UGF into 1 pF over
#                 the extracted cell's at ss_hot, where the UGF is least, rounded up to
#                 the hundredth (doc/ota1-sizing.md, "Margins under mismatch", gives the run)
#   pm_layout     the layout's and the model's share of the margin on the phase margin
#                 (deg): the greatest amount by which the prediction reads over the
#                 extracted cell's at any corner, rounded up to the half degree
#   sigmas        mismatch sigmas that UGF, phase margin and current keep beyond the
#                 layout's share, each sigma from design/mismatch.csv (make mismatch): a
#                 30-sample run of the extracted cell at the figure's weakest corner
#   settle_margin predicted phi2 loop UGF over the settling need (layout costs 16 %)
#   headroom      least tail VDS (V); pair_vds the least pair VDS (V); out_vds the least
#                 VDS of XMP3 and XMN3 at the output's peaks (V)
#   dac_edge      the duration of the linear ramp of the sampling capacitor's left plate
#                 in the kick deck, for the peak forward bias (s)
#   offset_budget input offset from the junction current, I/(fs Cs) (V)
#   nulling_l     length (um, as the model and the extraction read it: the drawn body
#                 plus 0.16) of the nulling resistor, a res_xhigh_po_0p35 of about 2 kOhm
#                 a square, in series with Cc; it moves the Miller zero out of the right
#                 half-plane (doc/sgm_ota1_layout.md, "The input wells' diffusion")
#   noise_share   OTA2 only: the greatest share of the noise room, in rms, that its noise
#                 may take at the modulator's input after the first integrator shapes it
dict set design ota1 {
    l {pair 1 source 2 mirror 4 stage2 0.58}
    pair_idw 8
    gm_id {mirror 19 stage2 22}
    bias_fingers 4
    tail_step 4
    stage2_max 48
    ugf_layout 1.07
    pm_layout 7.0
    sigmas 3
    settle_margin 1.3
    headroom 0.1
    pair_vds 0.1
    out_vds 0.1
    dac_edge 100e-9
    offset_budget 0.01
    nulling_l 5.16
}

# OTA2 takes OTA1's choices, with the share of the noise room that its shaped noise may
# take, and its own layout share of the phase margin
dict set design ota2 [dict merge [dict get $design ota1] {noise_share 0.2 ugf_layout 1.08 pm_layout 7.5 nulling_l 10.16}]

# VCMI replica sizing choices for bin/secgm size vcmi
# sgm_vcmi holds the OTAs' input wells below their sources by a forward bias that stays
# between fwd_min and fwd_max at every corner. Its level device XMF (gate at VSS, as the
# pairs') grows in level_step fingers, up to level_max, until the bias reaches fwd_min.
#   bias_fingers, tail_fingers, source_fingers  fingers of the bias diode on IBIAS, of the
#                 replica's tail and of XMF's current source (4/2 um each)
#   pair_idw      the replica XMR's current density (nA/um), the OTAs' pair density
#   decoupling    side of the decoupling MIM on VCMI (um)
dict set design vcmi {
    l {replica 1 source 2}
    bias_fingers 5
    tail_fingers 2
    source_fingers 1
    pair_idw 8
    level_step 16
    level_max 512
    fwd_min 0.14
    fwd_max 0.17
    decoupling 30
}

# First-integrator capacitors and loads (F)
# cl_phi1 is Cs2 0.25 pF plus the adder's Ca1 0.154 pF in series with about 0.2 pF.
# cpin and cpout are switch and wire parasitics on INN and OUT. cload is the
# specification's open-loop load.
dict set design cs1 0.5e-12
dict set design cf1 1.1e-12
dict set design cs2 0.25e-12
dict set design cl_phi1 0.35e-12
dict set design cpin 0.05e-12
dict set design cpout 0.05e-12
dict set design cload 1e-12

# Second-integrator capacitors and loads (F)
# Cf2 is Cs2 / k2. cl2_phi1 is the adder's Ca2 (a2/(k1 k2) of the unit that makes Ca1
# 0.154 pF, so 0.088 pF) in series with the rest of node s, Ca1, Ca3 and the
# comparator's input, about 0.27 pF.
dict set design cf2 0.5e-12
dict set design cl2_phi1 0.066e-12
dict set design cpin2 0.05e-12
dict set design cpout2 0.05e-12
