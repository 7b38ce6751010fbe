* ota1_vcmi: the input common mode that puts sgm_ota1's pair at 0.20 V forward bias
* Run at every corner by `make gmid`. The schematic OTA with its output held at VCM by the
* same servo as benches/ota1_ac.sp, and VCMI = V(TAIL) - 0.20 V made by an ideal servo
* (an E source; the deck runs only an operating point). Its printed vcmi_v, rounded to 1 mV, is the table in
* benches/ota1_vcmi.inc, which the benches use until the replica sgm_vcmi exists.
.include cells/sgm_ota1.spice
.param vcm=0.6 vfwd=0.2
vdd vdd 0 {vdd}
ib ibias 0 0.5u
xdut inp inn out ibias vdd 0 sgm_ota1
cl out 0 1p
evc vcmi 0 vol='v(xdut.tail) - vfwd'
vin inp vcmi 0
rsv out osv 1e9
csv osv 0 1
esv inn vcmi vol='max(-0.2, min(0.2, 1000*(v(osv)-vcm)))'
.control
set num_threads=1
op
let fwd_p = v(xdut.tail) - v(inp)
let fwd_n = v(xdut.tail) - v(inn)
echo "vcmi_v = $&v(vcmi)"
echo "tail_v = $&v(xdut.tail)"
let hr = v(vdd) - v(xdut.tail)
echo "tail_headroom_v = $&hr"
echo "vbs_fwd_inp_v = $&fwd_p"
echo "vbs_fwd_inn_v = $&fwd_n"
.endc
.end
