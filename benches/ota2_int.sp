* ota2_int: sgm_ota2 loop gain in second-integrator feedback, both phases
.include benches/ota2_loads.inc

* Integrator capacitors and parasitics
* phi1: Cs2 is away sampling x1, so INN sees Cf2 and cpin2 only. OUT holds x2 for the
* adder, whose Ca2 sits in series with the rest of node s (cl2_phi1).
* phi2: Cs2 dumps into Cf2, so INN sees Cs2 and Cf2, and OUT is unloaded but for cpout2.
.param phase=1
vdd vdd 0 {vdd}
ib ibias 0 {ibias}

* VCMI from the replica, on its own supply and bias
vddv vddv 0 {vdd}
ibv ibv 0 {ibias}
xvcmi vcmi ibv vddv 0 sgm_vcmi

* Amplifier
xdut inp inn x ibias vdd 0 sgm_ota2
vinp inp vcmi 0

* Break the loop at OUT with a Tian probe
vi x y dc 0 ac 0
ii 0 x dc 0 ac 0

* Switch the loads by phase
ccf y inn {cf2}
ccs inn 0 {phase == 2 ? cs2 : 1e-18}
ccpin inn 0 {cpin2}
ccl y 0 {phase == 1 ? cl2_phi1 : 1e-18}
ccpout y 0 {cpout2}

* Hold OUT at VCM through a 1e12 H choke, open above 1 Hz
* The servo is clamped to +-0.2 V about VCMI, as in ota2_ac.
rsv y osv 1e9
csv osv 0 1
esv sv vcmi vol='max(-0.2, min(0.2, 1000*(v(osv)-vcm)))'
lsv sv inn 1e12

.control
set num_threads=1
op
echo "vout_v = $&v(y)"

* Sweep AC only when the servo holds OUT
* Otherwise the .fail files take the responses' place, and benches/bode.tcl prints
* pm -180 and loop ugf 0 for both phases.
let verr = abs(v(y) - 0.6)
if verr > 0.01
  echo "ota2_int: servo failed, OUT is $&v(y) V, not VCM 0.6 V"
  echo "servo failed: OUT is $&v(y) V, not VCM 0.6 V" > ota2_int_phi1.txt.fail
  echo "servo failed: OUT is $&v(y) V, not VCM 0.6 V" > ota2_int_phi2.txt.fail
else
  * Inject voltage, then current, in phi1
  alter @vi[acmag]=1
  alter @ii[acmag]=0
  ac dec 20 10 1e9
  alter @vi[acmag]=0
  alter @ii[acmag]=1
  ac dec 20 10 1e9

  * Inject voltage, then current, in phi2
  alterparam phase=2
  reset
  alter @vi[acmag]=1
  alter @ii[acmag]=0
  ac dec 20 10 1e9
  alter @vi[acmag]=0
  alter @ii[acmag]=1
  ac dec 20 10 1e9

  * Combine the runs by Tian's formula, T = D/(1-D)
  let d1 = 2*(ac1.i(vi)*ac2.v(x) - ac1.v(x)*ac2.i(vi)) + ac1.v(x) + ac2.i(vi)
  let t1 = d1/(1-d1)
  let d2 = 2*(ac3.i(vi)*ac4.v(x) - ac3.v(x)*ac4.i(vi)) + ac3.v(x) + ac4.i(vi)
  let t2 = d2/(1-d2)
  wrdata ota2_int_phi1.txt t1
  wrdata ota2_int_phi2.txt t2
end
.endc
.end
