* ota1_kick: peak forward bias of OTA1's input well on a DAC step
.include cells/sgm_ota1.spice
.include benches/ota1_vcmi.inc
.include benches/ota1_loads.inc

* Step from VIN 0.825 V to VREFN 0.15 V in tedge
* This is the largest downward step at -6 dBFS of the design's +-0.45 V full scale,
* 0.675 V, with the edge of an ideal DAC switch.
.param vin=0.825 vref=0.15 tedge=2n
vdd vdd 0 {vdd}
ib ibias 0 {ibias}
xdut inp inn out ibias vdd 0 sgm_ota1
vinp inp vcmi 0

* Integrator in phi2, Cs1 bottom plate on the DAC node
ccf out inn {cf1}
ccs inn bp {cs1}
ccpin inn 0 {cpin}
ccpout out 0 {cpout}
vbp bp 0 pwl 0 {vin} 1u {vin} {1u+tedge} {vref} 4u {vref}

* Hold OUT at VCM at DC through a choke
rsv out osv 1e9
csv osv 0 1
esv sv vcmi vol='max(-0.2, min(0.2, 1000*(v(osv)-vcm)))'
lsv sv inn 1e12

.control
set num_threads=1
tran 1n 4u

* Measure forward bias before, at its peak and at the end, and the least OUT
let fwd = v(xdut.tail) - v(inn)
meas tran vbs_fwd_static_v find fwd at=0.9u
meas tran vbs_fwd_peak_v max fwd from=1u to=4u
meas tran out_min_v min v(out) from=1u to=4u
meas tran vbs_fwd_end_v find fwd at=4u
.endc
.end
