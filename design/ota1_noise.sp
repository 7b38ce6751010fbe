* ota1_noise: OTA1 noise folded into the band by sampling
.include cells/sgm_ota1.spice
.include cells/sgm_vcmi.spice
.include benches/ota1_loads.inc
vdd vdd 0 {vdd}

* VCMI from the replica, on its own supply and bias
vddv vddv 0 {vdd}
ibv ibv 0 {ibias}
xvcmi vcmi ibv vddv 0 sgm_vcmi


* Share 1 uA of bias, 0.5 uA to each OTA through its own 0 V source
ib ibias 0 1u

* Open loop xa, for the input-referred density S(f)
xa inpa inna outa ibiasa vdd 0 sgm_ota1
vba ibiasa ibias 0
cla outa 0 1p
vina inpa vcmi dc 0 ac 1
rsva outa osva 1e9
csva osva 0 1
esva inna vcmi vol='max(-0.2, min(0.2, 1000*(v(osva)-vcm)))'

* Integrator xb in phi2, for the noise transfer H(f) from vn to OUT
* A .noise run of the integrator itself is not used, because below about 1 kHz the
* forward-biased input junction, not a switched Cs1, sets the impedance at INN.
xb inpb innb outb ibiasb vdd 0 sgm_ota1
vbb ibiasb ibias 0
vn inpb vcmi dc 0 ac 0
ccf outb innb {cf1}
ccs innb 0 {cs1}
ccpin innb 0 {cpin}
ccpout outb 0 {cpout}
rsvb outb osvb 1e9
csvb osvb 0 1
esvb svb vcmi vol='max(-0.2, min(0.2, 1000*(v(osvb)-vcm)))'
lsvb svb innb 1e12

.control
set num_threads=1
set sqrnoise

* Sample S(f) at 1 kHz, 100 kHz and 1 MHz
noise v(outa) vina dec 20 1 1e9
setplot noise1
let s = inoise_spectrum
let s1k = s[60]
let s100k = s[100]
let s1m = s[120]

* Integrate S(f) from 1 Hz to 1 kHz
noise v(outa) vina dec 20 1 1e3

* Find the noise bandwidth, integral of |H|^2 over |H(100 kHz)|^2
alter @vina[acmag]=0
alter @vn[acmag]=1
ac dec 20 1e4 1e9
let h2 = mag(v(outb))^2
let h0 = h2[20]
let nbw = integ(h2)/h0
let nbw_end = nbw[length(nbw)-1]

* Fold the 1 MHz density over the noise bandwidth, divided by OSR 128
* fold is vn_folded^2 / vn_white_inband^2, which is 2 nbw / fs.
let vn_1k_nv = sqrt(noise1.s1k)*1e9
let vn_100k_nv = sqrt(noise1.s100k)*1e9
let vn_1m_nv = sqrt(noise1.s1m)*1e9
let vn_inband_uv = sqrt(noise4.inoise_total)*1e6
let nbw_mhz = nbw_end/1e6
let vn_white_inband_uv = sqrt(noise1.s1m*1e3)*1e6
let vn_folded_uv = sqrt(noise1.s1m*nbw_end/128)*1e6
* The same to 10 MHz only (point 60 of the sweep): above it the capacitive path from INP
* to OUT leaves |H|^2 flat, where the 1 MHz density no longer stands for the OTA's noise
let nbw_10m_mhz = nbw[60]/1e6
let vn_folded_10m_uv = sqrt(noise1.s1m*nbw[60]/128)*1e6
let fold = vn_folded_uv^2/vn_white_inband_uv^2
echo "vn_1k_nv = $&vn_1k_nv"
echo "vn_100k_nv = $&vn_100k_nv"
echo "vn_1m_nv = $&vn_1m_nv"
echo "vn_inband_uv = $&vn_inband_uv"
echo "nbw_mhz = $&nbw_mhz"
echo "vn_white_inband_uv = $&vn_white_inband_uv"
echo "vn_folded_uv = $&vn_folded_uv"
echo "nbw_10m_mhz = $&nbw_10m_mhz"
echo "vn_folded_10m_uv = $&vn_folded_10m_uv"
echo "fold = $&fold"
.endc
.end
