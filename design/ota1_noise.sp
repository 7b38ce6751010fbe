* ota1_noise: how much OTA1 noise sampling folds into the band (second review, case 2)
* Run at every corner by `make gmid`. Two copies of sgm_ota1 (schematic):
*   xa: open loop as in benches/ota1_ac.sp (1 pF, output held at VCM by the servo);
*       .noise at OUT referred to INP gives the OTA's input-referred density S(f).
*   xb: phi2 integrator as in benches/ota1_int.sp (Cs1 0.5 pF, Cf1 1 pF, 0.05 pF at INN and
*       OUT) with a source vn in series with INP; AC from vn to OUT is the noise transfer H(f).
*       (A continuous-time .noise of the integrator itself is not used: below about 1 kHz the
*       forward-biased input junction, not a switched Cs1, sets INN's impedance there, and
*       the open loop's noise reaches OUT.)
* Prints, referred to OTA1's input:
*   vn_1k_nv, vn_100k_nv, vn_1m_nv   S(f)^0.5 at 1 kHz, 100 kHz, 1 MHz, nV/rtHz
*   vn_inband_uv                     S integrated 1 Hz to 1 kHz (the plan's continuous-time term)
*   nbw_mhz                          integral of |H|^2 from 10 kHz to 1 GHz / |H(100 kHz)|^2
*   vn_white_inband_uv               S(1 MHz) over 1 kHz, the white part of the CT term
*   vn_folded_uv                     S(1 MHz) x nbw / OSR: the white noise that sampling at
*                                    fs folds into the band (OSR 128)
*   fold                             vn_folded^2 / vn_white_inband^2 = 2 nbw / fs
.include cells/sgm_ota1.spice
.include benches/ota1_vcmi.inc
.param vcm=0.6 cs1=0.5p cf1=1p cpin=0.05p cpout=0.05p
vdd vdd 0 {vdd}
ib ibias 0 1u
* --- xa: open loop ---
xa inpa inna outa ibiasa vdd 0 sgm_ota1
vba ibiasa ibias 0
cla outa 0 1p
vina inpa vcmi dc 0 ac 1
rsva outa osva 1e9
csva osva 0 1
esva inna vcmi vol='max(-0.2, min(0.2, 1000*(v(osva)-vcm)))'
* --- xb: phi2 integrator, vn in series with INP ---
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
* the two OTAs share ib (1 uA): each draws 0.5 uA through its own 0 V source
noise v(outa) vina dec 20 1 1e9
setplot noise1
let s = inoise_spectrum
let s1k = s[60]
let s100k = s[100]
let s1m = s[120]
noise v(outa) vina dec 20 1 1e3
alter @vina[acmag]=0
alter @vn[acmag]=1
ac dec 20 1e4 1e9
let h2 = mag(v(outb))^2
let h0 = h2[20]
let nbw = integ(h2)/h0
let nbw_end = nbw[length(nbw)-1]
let vn_1k_nv = sqrt(noise1.s1k)*1e9
let vn_100k_nv = sqrt(noise1.s100k)*1e9
let vn_1m_nv = sqrt(noise1.s1m)*1e9
let vn_inband_uv = sqrt(noise4.inoise_total)*1e6
let nbw_mhz = nbw_end/1e6
let vn_white_inband_uv = sqrt(noise1.s1m*1e3)*1e6
let vn_folded_uv = sqrt(noise1.s1m*nbw_end/128)*1e6
let fold = vn_folded_uv^2/vn_white_inband_uv^2
echo "vn_1k_nv = $&vn_1k_nv"
echo "vn_100k_nv = $&vn_100k_nv"
echo "vn_1m_nv = $&vn_1m_nv"
echo "vn_inband_uv = $&vn_inband_uv"
echo "nbw_mhz = $&nbw_mhz"
echo "vn_white_inband_uv = $&vn_white_inband_uv"
echo "vn_folded_uv = $&vn_folded_uv"
echo "fold = $&fold"
.endc
.end
