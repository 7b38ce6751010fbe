* ota1_ac: sgm_ota1 open loop into 1 pF
.include benches/ota1_loads.inc
vdd vdd 0 {vdd}
ib ibias 0 {ibias}

* VCMI from the replica, on its own supply and bias
vddv vddv 0 {vdd}
ibv ibv 0 {ibias}
xvcmi vcmi ibv vddv 0 sgm_vcmi

* Amplifier
xdut inp inn out ibias vdd 0 sgm_ota1
cl out 0 {cload}

* Drive INP
vin inp_s vcmi dc 0 ac 1
vmp inp_s inp 0

* Hold OUT at VCM by a servo into INN
* Its low-pass corner is 1.6e-10 Hz, so the AC sweep sees the open loop above 1 mHz.
* The clamp to +-0.2 V about VCMI is needed because without it the operating point of the
* extracted netlist at ss_cold lands with INN tens of volts below ground.
rsv out osv 1e9
csv osv 0 1
esv inn_s vcmi vol='max(-0.2, min(0.2, 1000*(v(osv)-vcm)))'
vmn inn_s inn 0

.control
set num_threads=1
op

* Measure forward bias of both inputs
let vfp = v(xdut.tail) - v(inp)
let vfn = v(xdut.tail) - v(inn)
let vfmax = vfp
let vfmin = vfn
if vfn > vfp
  let vfmax = vfn
  let vfmin = vfp
end

* Measure the greater input current and the supply current
let iinp = abs(i(vmp))
let iinn = abs(i(vmn))
let iin = iinp
if iinn > iinp
  let iin = iinn
end
let iin_na = iin*1e9
let idd_ua = -i(vdd)*1e6

* Print the operating point
echo "vbs_fwd_v = $&vfmax"
echo "vbs_fwd_min_v = $&vfmin"
echo "iin_na = $&iin_na"
echo "idd_ua = $&idd_ua"
echo "vout_v = $&v(out)"

* Sweep AC only when the servo holds OUT
* Otherwise the .fail file takes the response's place, and benches/bode.tcl prints a
* dead amplifier's figures (gain -400 dB, ugf 0, pm -180), so the run fails, not voids.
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
