* ota1_ac: sgm_ota1 open loop into 1 pF, output held at VCM by a bench servo
* Inputs: INP = VCMI + ac 1 V; INN = VCMI + 1000 x (low-passed OUT - VCM), clamped to
* +-0.2 V about VCMI (without the clamp the operating-point search can land on a
* nonphysical state, INN tens of volts below ground, as seen on the extracted netlist at
* ss_cold). The servo's low-pass corner is 1.6e-10 Hz, so it holds OUT at VCM at DC (design
* review R3) and is open above 1 mHz: the AC sweep (1 Hz to 1 GHz) sees the open-loop gain
* OUT/INP. If the servo does not hold OUT within 10 mV of VCM (an amplifier whose inputs
* don't reach its output), the deck runs no AC and writes ota1_ac.txt.fail with the reason
* in place of the response; the post script then prints the figures of a dead amplifier
* (dc_gain_db -400, ugf_mhz 0, pm_ol_deg -180): a failing number, never a missing one.
* Prints (operating point): vbs_fwd_v, vbs_fwd_min_v (greatest and least bulk-source forward
* bias of the two input devices, V(TAIL) - V(INx)), iin_na (greater DC input current),
* idd_ua (current from VDD, bias branch included), vout_v (servo check);
* and through benches/bode.tcl (post): dc_gain_db, ugf_mhz, pm_ol_deg, crossings.
.include benches/ota1_vcmi.inc
.param vcm=0.6
vdd vdd 0 {vdd}
ib ibias 0 0.5u
xdut inp inn out ibias vdd 0 sgm_ota1
cl out 0 1p
vin inp_s vcmi dc 0 ac 1
vmp inp_s inp 0
rsv out osv 1e9
csv osv 0 1
esv inn_s vcmi vol='max(-0.2, min(0.2, 1000*(v(osv)-vcm)))'
vmn inn_s inn 0
.control
op
let vfp = v(xdut.tail) - v(inp)
let vfn = v(xdut.tail) - v(inn)
let vfmax = vfp
let vfmin = vfn
if vfn > vfp
  let vfmax = vfn
  let vfmin = vfp
end
let iinp = abs(i(vmp))
let iinn = abs(i(vmn))
let iin = iinp
if iinn > iinp
  let iin = iinn
end
let iin_na = iin*1e9
let idd_ua = -i(vdd)*1e6
echo "vbs_fwd_v = $&vfmax"
echo "vbs_fwd_min_v = $&vfmin"
echo "iin_na = $&iin_na"
echo "idd_ua = $&idd_ua"
echo "vout_v = $&v(out)"
let verr = abs(v(out) - 0.6)
if verr > 0.01
  echo "ota1_ac: servo failed, OUT is $&v(out) V, not VCM 0.6 V"
  echo "servo failed: OUT is $&v(out) V, not VCM 0.6 V" > ota1_ac.txt.fail
else
  ac dec 20 1 1e9
  wrdata ota1_ac.txt v(out)
end
.endc
.end
