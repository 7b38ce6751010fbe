* sgm_ota1: first-integrator bulk-driven OTA (first cut, sized before secgm; see docs/ota1-first-cut.md)
* Two-stage Miller OTA. Input pair MP1/MP2 (pfet_01v8) driven on their bulks: each input
* device sits in its own n-well, which is the input node; their gates sit at VSS, the fixed
* level that sets their inversion. Mirror load MN1/MN2, second stage MN3 with current-source
* load MP3, Miller capacitor CC (MIM, top plate on the high-impedance node N1).
* Bias: IBIAS draws 0.5 uA out of the diode MB; MT (tail, 8 fingers = 4 x MB) gives 2 uA,
* MP3 (12 fingers) 3 uA: 5.5 uA in all from VDD.
* Sizes: w is one finger's width, m the finger count (fixed finger width per device type:
* pfet_01v8 4 um, nfet_01v8_lvt 2 um). layout/sgm_ota1.tcl reads them from this file.
* Internal nets TAIL (pair source), N0 (mirror gate), N1 (first-stage output) are labelled
* in the layout's top cell so that benches can probe them.
.subckt sgm_ota1 INP INN OUT IBIAS VDD VSS
XMB IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=2
XMT TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=8
XMP1 N0 VSS TAIL INN sky130_fd_pr__pfet_01v8 w=4 l=1 m=12
XMP2 N1 VSS TAIL INP sky130_fd_pr__pfet_01v8 w=4 l=1 m=12
XMN1 N0 N0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=2
XMN2 N1 N0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=2
XMN3 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=6
XMP3 OUT IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=12
XCC N1 OUT sky130_fd_pr__cap_mim_m3_1 w=11 l=11 m=1
.ends
