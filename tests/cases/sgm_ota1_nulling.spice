* Test case for the nulling resistor (tests/ota.test): the first cut of sgm_ota1 (commit 0765f6d) with a
* res_xhigh_po_0p35 of l 5.16 um between N1 and the Miller capacitor's top plate NZ
* TAIL, N0 and N1 are labelled in the layout's top cell, so benches can still probe them
* in a fault copy whose LVS fails. Keep the names.
.subckt sgm_ota1 INP INN OUT IBIAS VDD VSS
* Bias diode and tail, 4 x 0.5 uA
XMB IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=2
XMT TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=8
* Input pair, driven on the wells, gates at VSS
XMP1 N0 VSS TAIL INN sky130_fd_pr__pfet_01v8 w=4 l=1 m=12
XMP2 N1 VSS TAIL INP sky130_fd_pr__pfet_01v8 w=4 l=1 m=12
* Mirror load
XMN1 N0 N0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=2
XMN2 N1 N0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=2
* Second stage, 3 uA
XMN3 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=6
XMP3 OUT IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=12
* Miller capacitor, top plate on N1
XRZ N1 NZ VSS sky130_fd_pr__res_xhigh_po_0p35 l=5.16
XCC NZ OUT sky130_fd_pr__cap_mim_m3_1 w=11 l=11 m=1
.ends
