* vcmi: sgm_vcmi making the input common mode of sgm_ota1 and sgm_ota2
.include benches/ota1_loads.inc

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

.control
set num_threads=1
op

* Measure VCMI and the replica's forward bias
let vcmi_v = v(vcmi)
let vbs_fwd_rep_v = v(xvcmi.sr) - v(vcmi)

* Measure the forward bias of the four input wells
let vfw = vector(4)
let vfw[0] = v(xota1.tail) - v(vcmi)
let vfw[1] = v(xota1.tail) - v(inn1)
let vfw[2] = v(xota2.tail) - v(vcmi)
let vfw[3] = v(xota2.tail) - v(inn2)
let vbs_fwd_max_v = vecmax(vfw)
let vbs_fwd_min_v = vecmin(vfw)

* Measure sgm_vcmi's supply current
* IBIAS's 0.5 uA reaches the pin from VDD through the diode XMB, so it is in this one.
let idd_ua = -i(vddv)*1e6

* Check both servos
let out1_v = v(out1)
let out2_v = v(out2)

* Print the operating point
echo "vcmi_v = $&vcmi_v"
echo "vbs_fwd_rep_v = $&vbs_fwd_rep_v"
echo "vbs_fwd_max_v = $&vbs_fwd_max_v"
echo "vbs_fwd_min_v = $&vbs_fwd_min_v"
echo "idd_ua = $&idd_ua"
echo "out1_v = $&out1_v"
echo "out2_v = $&out2_v"

.endc
.end
