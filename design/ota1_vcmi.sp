* ota1_vcmi: input common mode for 0.20 V of forward bias on sgm_ota1's pair
.include cells/sgm_ota1.spice
.param vcm=0.6 vfwd=0.2
vdd vdd 0 {vdd}
ib ibias 0 0.5u
xdut inp inn out ibias vdd 0 sgm_ota1
cl out 0 1p

* Set VCMI to V(TAIL) - vfwd
* An ideal E source is used, because the deck runs only an operating point. Its vcmi_v,
* rounded to 1 mV, makes the per-corner table of benches/ota1_vcmi.inc.
evc vcmi 0 vol='v(xdut.tail) - vfwd'
vin inp vcmi 0

* Hold OUT at VCM as in ota1_ac
rsv out osv 1e9
csv osv 0 1
esv inn vcmi vol='max(-0.2, min(0.2, 1000*(v(osv)-vcm)))'

.control
set num_threads=1
op

* Print VCMI, tail headroom and forward bias of both inputs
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
