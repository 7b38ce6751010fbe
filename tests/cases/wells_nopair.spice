* Test case for bin/secgm wells (tests/wells.test): an extracted netlist with no device
* whose bulk is INN or INP, as when the pair is missing from a layout; fails.
.subckt sgm_ota1 INP INN OUT IBIAS VDD VSS
X5 tail IBIAS VDD VDD sky130_fd_pr__pfet_01v8 ad=3 pd=20 as=3 ps=20 w=4 l=2
X6 n0 n0 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=6 as=1 ps=6 w=2 l=4
Cw0 tail VSS 7.3e-17
.ends
