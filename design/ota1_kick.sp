* ota1_kick: peak forward bias of OTA1's input well when the DAC steps (second review, case 1)
* Run at every corner by `make gmid`. sgm_ota1 (schematic) in its phi2 configuration as in
* benches/ota1_int.sp: Cs1 0.5 pF from INN to the DAC node, Cf1 1 pF from OUT to INN,
* 0.05 pF of parasitic at INN and at OUT (x1 is almost unloaded in phi2); INP at the
* corner's VCMI (benches/ota1_vcmi.inc), OUT held at VCM at DC by the bench servo through a
* choke. At 1 us the Cs1 bottom plate steps from VIN = 0.75 V to VREFN = 0.3 V (-0.45 V, the
* largest downward step at -6 dBFS of a +-0.3 V full scale) in 2 ns, as an ideal DAC
* switch would. Prints the static forward bias V(TAIL) - V(INN) before the step, its peak
* after the step, and the least OUT voltage.
.include cells/sgm_ota1.spice
.include benches/ota1_vcmi.inc
.param vcm=0.6 cs1=0.5p cf1=1p cpin=0.05p cpout=0.05p vin=0.75 vref=0.3 tedge=2n
vdd vdd 0 {vdd}
ib ibias 0 0.5u
xdut inp inn out ibias vdd 0 sgm_ota1
vinp inp vcmi 0
ccf out inn {cf1}
ccs inn bp {cs1}
ccpin inn 0 {cpin}
ccpout out 0 {cpout}
vbp bp 0 pwl 0 {vin} 1u {vin} {1u+tedge} {vref} 4u {vref}
rsv out osv 1e9
csv osv 0 1
esv sv vcmi vol='max(-0.2, min(0.2, 1000*(v(osv)-vcm)))'
lsv sv inn 1e12
.control
set num_threads=1
tran 1n 4u
let fwd = v(xdut.tail) - v(inn)
meas tran vbs_fwd_static_v find fwd at=0.9u
meas tran vbs_fwd_peak_v max fwd from=1u to=4u
meas tran out_min_v min v(out) from=1u to=4u
meas tran vbs_fwd_end_v find fwd at=4u
.endc
.end
