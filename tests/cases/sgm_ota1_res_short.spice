* Test case for the layout generator (tests/make.test): tests/cases/sgm_ota1_nulling.spice with its
* nulling resistor at l 0.6 um, a drawn body of 0.44 um, under the 0.5 um the generator draws
.subckt sgm_ota1 INP INN OUT IBIAS VDD VSS
XMB IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=2
XMT TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=8
XMP1 N0 VSS TAIL INN sky130_fd_pr__pfet_01v8 w=4 l=1 m=12
XMP2 N1 VSS TAIL INP sky130_fd_pr__pfet_01v8 w=4 l=1 m=12
XMN1 N0 N0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=2
XMN2 N1 N0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=2
XMN3 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=6
XMP3 OUT IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=12
XRZ N1 NZ VSS sky130_fd_pr__res_xhigh_po_0p35 l=0.6
XCC NZ OUT sky130_fd_pr__cap_mim_m3_1 w=11 l=11 m=1
.ends
