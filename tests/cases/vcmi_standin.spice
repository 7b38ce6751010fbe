* Test model (tests/cases, written for the bench tests): an ideal VCMI standing in for
* sgm_vcmi, with the same ports. VCMI is held at 0.639 V through 1 kOhm, SR sits at
* 0.78 V, and IBIAS at 0.5 V, so the benches' bias source has a path. VDD draws 1 uA.
* tests/benches.test takes its figures from here.
.subckt sgm_vcmi VCMI IBIAS VDD VSS
vlevel n1 VSS 0.639
rout n1 VCMI 1k
vsr SR VSS 0.78
vib IBIAS VSS 0.5
rdd VDD VSS 1.2e6
.ends
