* Test case for design/corners.tcl -cell (tests/wells.test): wells_pair_one.spice with the
* pair device on INN split into two of 28 fingers, the second with drain and source
* swapped and its junction sizes with them, as an extraction writes them; the two must
* draw the same junction current as the one device.
.subckt sgm_ota1 INP INN OUT IBIAS VDD VSS
XMB IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=4
XMT TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=28
XMP1A N0 VSS TAIL INN sky130_fd_pr__pfet_01v8 w=4 l=1 as=0.87 ad=0.58 ps=6.435 pd=4.29 m=28
XMP1B TAIL VSS N0 INN sky130_fd_pr__pfet_01v8 w=4 l=1 ad=0.87 as=0.58 pd=6.435 ps=4.29 m=28
XMP2 N1 VSS TAIL INP sky130_fd_pr__pfet_01v8 w=4 l=1 as=0.87 ad=0.58 ps=6.435 pd=4.29 m=56
XMN1 N0 N0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=6
XMN2 N1 N0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=6
XMN3 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.58 m=6
XMP3 OUT IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=28
XCC N1 OUT sky130_fd_pr__cap_mim_m3_1 w=16.35 l=16.35 m=1
.ends
