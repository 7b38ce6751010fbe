* vcmi_load: sgm_vcmi under the sampling capacitors' charge, its output impedance and noise
.include benches/ota1_loads.inc
.include benches/ota2_loads.inc

* Supply sgm_vcmi from its own source, so its current is its own
vddv vddv 0 {vdd}
vdd vdd 0 {vdd}

* Bias each cell from its own reference
ibv ibv 0 {ibias}
ib1 ib1 0 {ibias}
ib2 ib2 0 {ibias}

* Make VCMI
xvcmi vcmi ibv vddv 0 sgm_vcmi

* Join both OTAs' INP to VCMI
xota1 vcmi inn1 out1 ib1 vdd 0 sgm_ota1
cl1 out1 0 {cload}
xota2 vcmi inn2 out2 ib2 vdd 0 sgm_ota2
cl2 out2 0 {cload}

* Buffer VCMI for the servos
* In the modulator INN is the integrator's virtual ground, driven by the OTA through Cf,
* so its well must not load VCMI here, as a servo referred to VCMI itself would make it.
ebuf vcmib 0 vcmi 0 1

* Hold each OUT at VCM by a servo into INN, as in benches/ota1_ac.sp
rsv1 out1 osv1 1e9
csv1 osv1 0 1
esv1 inn1_s vcmib vol='max(-0.2, min(0.2, 1000*(v(osv1)-vcm)))'
vmn1 inn1_s inn1 0
rsv2 out2 osv2 1e9
csv2 osv2 0 1
esv2 inn2_s vcmib vol='max(-0.2, min(0.2, 1000*(v(osv2)-vcm)))'
vmn2 inn2_s inn2 0

* Load VCMI with the sampling capacitors of phi1
* Their far plates sit on ideal sources, as on the DAC reference or x1, and step at 1 us
* (Cs1 by -0.675 V, Cs2 by -0.3 V, 10 ns edges). They stay on for the AC and noise runs.
vps1 ps1 0 pwl(0 0 1u 0 1.01u -0.675)
cps1 ps1 vcmi {cs1}
vps2 ps2 0 pwl(0 0 1u 0 1.01u -0.3)
cps2 ps2 vcmi {cs2}

* Drive VCMI with a test current
iz 0 vcmi dc 0 ac 1

.control
set num_threads=1

* Measure the output impedance
ac dec 20 100 1e7
meas ac zout_1k_ohm find vm(vcmi) at=1e3
meas ac zout_256k_ohm find vm(vcmi) at=256e3
let zout_1k_kohm = zout_1k_ohm/1e3
let zout_256k_kohm = zout_256k_ohm/1e3
echo "zout_1k_kohm = $&zout_1k_kohm"
echo "zout_256k_kohm = $&zout_256k_kohm"

* Integrate VCMI's white noise from 10 kHz to 10 GHz
* Flicker below 10 kHz is left out: with the plate and INP on one node it enters only as
* a first difference, shaped out of the band. Both samples fold the white part, so the
* in-band power is 2 sigma_w^2 / OSR with OSR 128.
* ngspice's onoise_total is already the rms value, in V.
noise v(vcmi) iz dec 20 1e4 1e10
setplot noise2
let vn_white_uv = onoise_total*1e6
let vn_inband_uv = sqrt(2/128)*onoise_total*1e6
echo "vn_white_uv = $&vn_white_uv"
echo "vn_inband_uv = $&vn_inband_uv"

* Step charge into VCMI at 1 us
tran 2n 3u 0 2n

* Measure the dip and the error at the end of phi1
* phi1 ends 1.85 us after the step, at 2.85 us.
meas tran v0_v find v(vcmi) at=0.99u
meas tran vlo_v min v(vcmi) from=1u to=3u
meas tran vhi_v max v(vcmi) from=1u to=3u
meas tran vend_v find v(vcmi) at=2.85u
let dev = vector(2)
let dev[0] = v0_v - vlo_v
let dev[1] = vhi_v - v0_v
let dip_mv = 1e3*vecmax(dev)
let settle_uv = 1e6*abs(vend_v - v0_v)

* Measure the peak forward bias of the four wells
* INN follows VCMI here through the ideal buffer, as a virtual ground would follow INP.
let fwd1p = v(xota1.tail) - v(vcmi)
let fwd1n = v(xota1.tail) - v(inn1)
let fwd2p = v(xota2.tail) - v(vcmi)
let fwd2n = v(xota2.tail) - v(inn2)
meas tran pk1p_v max fwd1p from=1u to=3u
meas tran pk1n_v max fwd1n from=1u to=3u
meas tran pk2p_v max fwd2p from=1u to=3u
meas tran pk2n_v max fwd2n from=1u to=3u
let pk = vector(4)
let pk[0] = pk1p_v
let pk[1] = pk1n_v
let pk[2] = pk2p_v
let pk[3] = pk2n_v
let vbs_fwd_peak_v = vecmax(pk)

* Print the transient figures
echo "dip_mv = $&dip_mv"
echo "settle_uv = $&settle_uv"
echo "vbs_fwd_peak_v = $&vbs_fwd_peak_v"
.endc
.end
