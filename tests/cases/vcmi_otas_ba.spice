* Test model (tests/cases, written for tests/benches.test): DC stand-ins for both OTAs
* in the vcmi bench, with unequal input offsets and TAIL levels. Gain 1000; the bench's
* servo puts INN the offset above INP. The numbers of vcmi_otas_ab.spice, swapped between the OTAs.
.subckt sgm_ota1 INP INN OUT IBIAS VDD VSS
vtail TAIL 0 0.86
rinp INP 0 1e9
rinn INN 0 2e9
vib IBIAS 0 0.5
rdd VDD 0 1e6
b1 0 n1 i = 1e-3*(v(INP) - v(INN) + -0.02)
r1 n1 0 1e6
e4 OUT vcmo n1 0 1
vcmo vcmo 0 0.6
.ends
.subckt sgm_ota2 INP INN OUT IBIAS VDD VSS
vtail TAIL 0 0.85
rinp INP 0 1e9
rinn INN 0 2e9
vib IBIAS 0 0.5
rdd VDD 0 1e6
b1 0 n1 i = 1e-3*(v(INP) - v(INN) + 0.01)
r1 n1 0 1e6
e4 OUT vcmo n1 0 1
vcmo vcmo 0 0.6
.ends
