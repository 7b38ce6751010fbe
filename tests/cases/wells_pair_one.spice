* Test case for design/corners.tcl -cell and the subcircuit reader (tests/wells.test, tests/spice.test): sgm_ota1 as sized at commit
* 3945b74, with its input pair device on INN as one device of 56 fingers.
.subckt sgm_ota1 INP INN OUT IBIAS VDD VSS
XMB IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=4
XMT TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=28
XMP1 N0 VSS TAIL INN sky130_fd_pr__pfet_01v8 w=4 l=1 as=0.87 ad=0.58 ps=6.435 pd=4.29 m=56
XMP2 N1 VSS TAIL INP sky130_fd_pr__pfet_01v8 w=4 l=1 as=0.87 ad=0.58 ps=6.435 pd=4.29 m=56
XMN1 N0 N0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=6
XMN2 N1 N0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=6
XMN3 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.58 m=6
XMP3 OUT IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=28
XCC N1 OUT sky130_fd_pr__cap_mim_m3_1 w=16.35 l=16.35 m=1
.ends
