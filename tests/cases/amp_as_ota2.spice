* Test model (tests/cases, written for the bench tests): sgm_ota2 made of the stand-in
* amplifier that the case included before this file names sgm_ota1, so the ota2 benches
* run on the same stand-ins as the ota1 benches. Its own TAIL sits at the stand-ins' 0.85 V,
* so the benches can probe it.
.subckt sgm_ota2 INP INN OUT IBIAS VDD VSS
x1 INP INN OUT IBIAS VDD VSS sgm_ota1
vtail TAIL 0 0.85
.ends
