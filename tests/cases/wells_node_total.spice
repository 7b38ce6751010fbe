* Test case for bin/secgm wells (tests/wells.test), in the pattern of sgm_ota1's extraction
* at commit 3945b74: the input pair's end dummies had drain, gate and source on tail, and
* Magic's ext2spice gave the first of them, on INN, the whole tail node's diffusion (as
* 95.12 um2, ps 703.56 um), the other dummies none. The fingers here are as sized (10 um2
* and 50 um a side), so INN fails by the dummy alone, with INP as sized; fails.
.subckt sgm_ota1 INP INN OUT IBIAS VDD VSS
X1 n0 VSS tail INN sky130_fd_pr__pfet_01v8 ad=0.25 pd=2 as=2.5 ps=12.5 w=4 l=1 m=2
X2 tail VSS n0 INN sky130_fd_pr__pfet_01v8 ad=2.5 pd=12.5 as=0.25 ps=2 w=4 l=1 m=2
X3 tail tail tail INN sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=95.12 ps=703.56 w=4 l=1
X4 n1 VSS tail INP sky130_fd_pr__pfet_01v8 ad=0.25 pd=2 as=2.5 ps=12.5 w=4 l=1 m=2
X5 tail VSS n1 INP sky130_fd_pr__pfet_01v8 ad=2.5 pd=12.5 as=0.25 ps=2 w=4 l=1 m=2
X6 tail tail tail INP sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=0 ps=0 w=4 l=1
.ends
