* sgm_vcmi with XMF at m=0, which must be refused, not dropped
* SR is labelled in the layout's top cell, so benches can still probe it in a fault copy
* whose LVS fails. Keep the names.
.subckt sgm_vcmi VCMI IBIAS VDD VSS
XMB IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=5
XMT SR IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=2
XMR VSS VSS SR VCMI sky130_fd_pr__pfet_01v8 w=4 l=1 m=6
XMS VCMI IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=1
XMF VSS VSS VCMI SR sky130_fd_pr__pfet_01v8 w=4 l=1 m=0
XCD VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1
.ends
