* OTA1 input common mode (VCMI) for the sgm_ota1 benches, one value per corner of the
* specification, until the on-chip replica sgm_vcmi (design review R3) is built.
* Each value puts the input pair's bulk-source forward bias near 0.20 V at that corner:
* made by design/ota1_vcmi.sp (`make gmid`) (VCMI = V(TAIL) - 0.20 V, schematic,
* output at VCM), rounded to 1 mV. The forward bias each bench then sees is printed as
* vbs_fwd_v (greater of the two inputs) and vbs_fwd_min_v (lesser).
*   corner   process vdd   temp  vcmi (V)
*   tt       tt      1.20   27   0.639
*   ss_cold  ss      1.14  -20   0.749
*   ss_hot   ss      1.14   85   0.538
*   ff_cold  ff      1.26  -20   0.723
*   ff_hot   ff      1.26   85   0.511
* A corner not in this table (another vdd or temperature) gets VCMI = -1 V, which drives
* every input junction hard forward: the benches then print failing figures, never a pass.
.param vcmi_tt=0.639 vcmi_ss_cold=0.749 vcmi_ss_hot=0.538 vcmi_ff_cold=0.723 vcmi_ff_hot=0.511
bvcmi vcmi 0 v = (abs(vdd-1.20) < 0.005 && abs(temper-27) < 0.5) ? vcmi_tt
+ : (abs(vdd-1.14) < 0.005 && abs(temper+20) < 0.5) ? vcmi_ss_cold
+ : (abs(vdd-1.14) < 0.005 && abs(temper-85) < 0.5) ? vcmi_ss_hot
+ : (abs(vdd-1.26) < 0.005 && abs(temper+20) < 0.5) ? vcmi_ff_cold
+ : (abs(vdd-1.26) < 0.005 && abs(temper-85) < 0.5) ? vcmi_ff_hot
+ : -1
