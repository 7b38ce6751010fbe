* ota1_int: sgm_ota1 in first-integrator feedback, loop gain by a Tian probe, both phases
* The loop is broken at OUT by the probe (vi in series, ii into OUT); two AC runs per
* phase (voltage, then current injection) give the loop gain T by Tian's formula
* (T = D/(1-D), D = 2(i1 v2 - v1 i2) + v1 + i2, index = run). Design review R2: both
* phase configurations, with the capacitors below (secgm will write them from its sizing):
*   phi1 (OTA1 holds x1): Cs1 is away sampling VIN, so INN sees only Cf1 and the switch and
*        wire parasitic cpin: feedback factor near 0.95. OUT carries Cs2 (0.25 pF) and the
*        adder, Ca1 (0.154 pF) in series with Ca2 + Ca3 + comparator (about 0.2 pF), about
*        0.09 pF: cl_phi1 = 0.35 pF, plus cpout.
*   phi2 (integration): Cs1 (0.5 pF) on INN, Cf1 feedback, OUT unloaded but for cpout;
*        feedback factor Cf1/(Cf1+Cs1+cpin) = 0.65.
* Cs1 0.5 pF: 2kT/(Cs1 OSR) is 11 uV rms at 27 C, against about 106 uV of noise room at
* 60 dB SNDR for a 0.15 V sine. Cf1 1 pF (k1 = 0.5): x1 peaks near 1.4 full scales
* (architecture section 2), 0.21 V about VCM at -6 dBFS, inside OTA1's output range.
* DC: OUT is held at VCM by a servo into INN through a 1e12 H choke (open above 1 Hz),
* clamped to +-0.2 V about VCMI as in ota1_ac. If OUT is not within 10 mV of VCM, the deck
* runs no AC and writes ota1_int_phi1.txt.fail and ota1_int_phi2.txt.fail with the reason;
* the post script then prints pm -180 and loop ugf 0 for both phases.
* The post script (benches/bode.tcl loop) prints pm_deg (the lesser), pm_phi1_deg,
* pm_phi2_deg, loop_ugf_mhz (the lesser), loop_ugf_phi1/2_mhz, crossings.
.include benches/ota1_vcmi.inc
.param vcm=0.6 cs1=0.5p cf1=1p cl_phi1=0.35p cpin=0.05p cpout=0.05p
* phase selects the configuration: 1 = phi1, 2 = phi2 (set by alterparam below)
.param phase=1
vdd vdd 0 {vdd}
ib ibias 0 0.5u
xdut inp inn x ibias vdd 0 sgm_ota1
vinp inp vcmi 0
vi x y dc 0 ac 0
ii 0 x dc 0 ac 0
ccf y inn {cf1}
ccs inn 0 {phase == 2 ? cs1 : 1e-18}
ccpin inn 0 {cpin}
ccl y 0 {phase == 1 ? cl_phi1 : 1e-18}
ccpout y 0 {cpout}
rsv y osv 1e9
csv osv 0 1
esv sv vcmi vol='max(-0.2, min(0.2, 1000*(v(osv)-vcm)))'
lsv sv inn 1e12
.control
op
echo "vout_v = $&v(y)"
let verr = abs(v(y) - 0.6)
if verr > 0.01
  echo "ota1_int: servo failed, OUT is $&v(y) V, not VCM 0.6 V"
  echo "servo failed: OUT is $&v(y) V, not VCM 0.6 V" > ota1_int_phi1.txt.fail
  echo "servo failed: OUT is $&v(y) V, not VCM 0.6 V" > ota1_int_phi2.txt.fail
else
  * phi1: Cs1 away, Cs2 and adder on OUT
  alter @vi[acmag]=1
  alter @ii[acmag]=0
  ac dec 20 10 1e9
  alter @vi[acmag]=0
  alter @ii[acmag]=1
  ac dec 20 10 1e9
  * phi2: Cs1 on INN, OUT unloaded
  alterparam phase=2
  reset
  alter @vi[acmag]=1
  alter @ii[acmag]=0
  ac dec 20 10 1e9
  alter @vi[acmag]=0
  alter @ii[acmag]=1
  ac dec 20 10 1e9
  let d1 = 2*(ac1.i(vi)*ac2.v(x) - ac1.v(x)*ac2.i(vi)) + ac1.v(x) + ac2.i(vi)
  let t1 = d1/(1-d1)
  let d2 = 2*(ac3.i(vi)*ac4.v(x) - ac3.v(x)*ac4.i(vi)) + ac3.v(x) + ac4.i(vi)
  let t2 = d2/(1-d2)
  wrdata ota1_int_phi1.txt t1
  wrdata ota1_int_phi2.txt t2
end
.endc
.end
