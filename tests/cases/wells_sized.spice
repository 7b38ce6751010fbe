* Test case for bin/secgm wells (tests/wells.test): a made-up sized cell whose pair devices
* have 10 fingers a side with as 1 um2 and ps 5 um a finger, so 10 um2 and 50 um of TAIL
* diffusion on each input well.
.subckt sgm_ota1 INP INN OUT IBIAS VDD VSS
XMT TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=4
XMP1 N0 VSS TAIL INN sky130_fd_pr__pfet_01v8 w=4 l=1 as=1 ad=0.5 ps=5 pd=4 m=10
XMP2 N1 VSS TAIL INP sky130_fd_pr__pfet_01v8 w=4 l=1 as=1 ad=0.5 ps=5 pd=4 m=10
XMN1 N0 N0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=2
XCC N1 OUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1
.ends
