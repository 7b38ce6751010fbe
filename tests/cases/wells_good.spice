* Test case for bin/secgm wells (tests/wells.test), against wells_sized.spice (10 um2 and
* 50 um a side): both inputs as sized, with a nulling resistor that the check skips; passes
* Made up in the form of signoff's extracted netlists (flat, lower-case inner nets, wiring
* capacitors); each input's TAIL diffusion is the sum of its devices' terminals on tail.
.subckt sgm_ota1 INP INN OUT IBIAS VDD VSS
X1 n0 VSS tail INN sky130_fd_pr__pfet_01v8 ad=0.25 pd=2 as=2.5 ps=12.5 w=4 l=1 m=2
X2 tail VSS n0 INN sky130_fd_pr__pfet_01v8 ad=2.5 pd=12.5 as=0.25 ps=2 w=4 l=1 m=2
X3 n1 VSS tail INP sky130_fd_pr__pfet_01v8 ad=0.25 pd=2 as=2.5 ps=12.5 w=4 l=1 m=2
X4 tail VSS n1 INP sky130_fd_pr__pfet_01v8 ad=2.5 pd=12.5 as=0.25 ps=2 w=4 l=1 m=2
X5 tail IBIAS VDD VDD sky130_fd_pr__pfet_01v8 ad=3 pd=20 as=3 ps=20 w=4 l=2
X6 n0 n0 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=6 as=1 ps=6 w=2 l=4
X7 nz OUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X8 n1 nz VSS sky130_fd_pr__res_xhigh_po_0p35 l=5.16
Cw0 tail VSS 7.3e-17
Cw1 INN VSS 2.1e-16
.ends
