* ota1_kick: peak forward bias of OTA1's input well on a DAC step
.include cells/sgm_ota1.spice
.include cells/sgm_vcmi.spice
.include benches/ota1_loads.inc

* Step from VIN 0.825 V to VREFN 0.15 V in tedge
* This is the largest downward step at -6 dBFS of the design's +-0.45 V full scale,
* 0.675 V, with the edge of an ideal DAC switch.
.param vin=0.825 vref=0.15 tedge=2n
vdd vdd 0 {vdd}

* VCMI from the replica, on its own supply and bias
vddv vddv 0 {vdd}
ibv ibv 0 {ibias}
xvcmi vcmi ibv vddv 0 sgm_vcmi

* Amplifier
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
* The servo's clamp to +-0.2 V about VCMI is a tanh, because a hard min/max clamp stops
* the transient in its first steps at ff_hot (timestep too small).
* The choke is 1e8 H, not 1e12 H: with the nA junction current of the hot corners, 1e12 H
* rounds INN to steps of 0.1 mV and more in each time step, and OUT wanders by 0.1 V.
rsv out osv 1e9
csv osv 0 1
esv sv vcmi vol='0.2*tanh(5000*(v(osv)-vcm))'
lsv sv inn 1e8

.control
set num_threads=1
* Step at most 1 ns, so the edge's peak is resolved
tran 1n 4u 0 1n

* Measure forward bias before, at its peak and at the end, and the least OUT
let fwd = v(xdut.tail) - v(inn)
meas tran vbs_fwd_static_v find fwd at=0.9u
meas tran vbs_fwd_peak_v max fwd from=1u to=4u
meas tran out_min_v min v(out) from=1u to=4u
meas tran vbs_fwd_end_v find fwd at=4u
.endc
.end
