* Test case for bin/secgm wells (tests/wells.test): the line of X2 is cut short after its
* nodes' first two, so its model is a net name; fails.
.subckt sgm_ota1 INP INN OUT IBIAS VDD VSS
X1 n0 VSS tail INN sky130_fd_pr__pfet_01v8 ad=0.25 pd=2 as=2.5 ps=12.5 w=4 l=1 m=2
X2 tail VSS
X3 n1 VSS tail INP sky130_fd_pr__pfet_01v8 ad=0.25 pd=2 as=2.5 ps=12.5 w=4 l=1 m=2
X4 tail VSS n1 INP sky130_fd_pr__pfet_01v8 ad=2.5 pd=12.5 as=0.25 ps=2 w=4 l=1 m=2
.ends
