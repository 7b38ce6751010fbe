* ota1_swing: sgm_ota1's DC gain with OUT held at either end of the output range
* The ota1_ac configuration, three times: OUT at VCM and at VCM -+ out_range (0.3 V, the
* x1 swing that k1 allows at -6 dBFS). Prints the gain at 1 Hz in dB at each level.
.include cells/sgm_ota1.spice
.include cells/sgm_vcmi.spice
.include benches/ota1_loads.inc
.param out_range=0.3
vdd vdd 0 {vdd}

* VCMI from the replica, on its own supply and bias
vddv vddv 0 {vdd}
ibv ibv 0 {ibias}
xvcmi vcmi ibv vddv 0 sgm_vcmi


* One OTA per level, each with its own bias and servo
ib1 b1 0 {ibias}
x1 inp1 inn1 out1 b1 vdd 0 sgm_ota1
cl1 out1 0 {cload}
vin1 inp1 vcmi dc 0 ac 1
rs1 out1 os1 1e9
cs1x os1 0 1
es1 inn1 vcmi vol='max(-0.2, min(0.2, 1000*(v(os1)-vcm+out_range)))'

ib2 b2 0 {ibias}
x2 inp2 inn2 out2 b2 vdd 0 sgm_ota1
cl2 out2 0 {cload}
vin2 inp2 vcmi dc 0 ac 1
rs2 out2 os2 1e9
cs2x os2 0 1
es2 inn2 vcmi vol='max(-0.2, min(0.2, 1000*(v(os2)-vcm)))'

ib3 b3 0 {ibias}
x3 inp3 inn3 out3 b3 vdd 0 sgm_ota1
cl3 out3 0 {cload}
vin3 inp3 vcmi dc 0 ac 1
rs3 out3 os3 1e9
cs3x os3 0 1
es3 inn3 vcmi vol='max(-0.2, min(0.2, 1000*(v(os3)-vcm-out_range)))'

.control
set num_threads=1
op
echo "out_low_v = $&v(out1)"
echo "out_mid_v = $&v(out2)"
echo "out_high_v = $&v(out3)"
ac lin 1 1 1
let g1 = db(mag(v(out1)))
let g2 = db(mag(v(out2)))
let g3 = db(mag(v(out3)))
echo "gain_low_db = $&g1"
echo "gain_mid_db = $&g2"
echo "gain_high_db = $&g3"
.endc
.end
