* Test case for bin/secgm wells (tests/wells.test): a dummy with drain and source on tail
* counts both terminals. INN's fingers give 8 um2 and 40 um, its dummy 1 um2 and 5 um on
* each side, so INN holds 10 um2 and 50 um, as sized; INP's fingers alone do; passes.
.subckt sgm_ota1 INP INN OUT IBIAS VDD VSS
X1 n0 VSS tail INN sky130_fd_pr__pfet_01v8 ad=0.25 pd=2 as=2 ps=10 w=4 l=1 m=2
X2 tail VSS n0 INN sky130_fd_pr__pfet_01v8 ad=2 pd=10 as=0.25 ps=2 w=4 l=1 m=2
X3 tail tail tail INN sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=1 ps=5 w=4 l=1
X4 n1 VSS tail INP sky130_fd_pr__pfet_01v8 ad=0.25 pd=2 as=2.5 ps=12.5 w=4 l=1 m=2
X5 tail VSS n1 INP sky130_fd_pr__pfet_01v8 ad=2.5 pd=12.5 as=0.25 ps=2 w=4 l=1 m=2
.ends
