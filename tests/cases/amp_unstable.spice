* Test model (tests/cases, written for the bench tests): an unstable amplifier standing in for
* sgm_ota1, with the same ports. Gain 1000 (60 dB), poles 3 kHz, 0.5 MHz and 1 MHz (its phase passes -180 deg before the gain reaches 0 dB); output an ideal
* source at VCM + gain x (V(INP) - V(INN) - 10 mV), so the bench servo puts INN 10 mV below
* INP; TAIL held at 0.85 V; 2 GOhm from INP and 1 GOhm from INN to ground (input currents).
* tests/benches.test computes what the benches must print from these numbers.
.subckt sgm_ota1 INP INN OUT IBIAS VDD VSS
.param a1=1000 p1=3e3 p2=5e5 p3=1e6 vos=-0.01 rinp=2e9 rinn=1e9
vtail TAIL 0 0.85
rinp INP 0 {rinp}
rinn INN 0 {rinn}
vib IBIAS 0 0.5
rdd VDD 0 1e6
b1 0 n1 i = 1e-3*(v(INP) - v(INN) + vos)
r1 n1 0 {a1/1e-3}
c1 n1 0 {1e-3/(a1*2*3.141592653589793*p1)}
g2 0 n2 n1 0 1e-3
r2 n2 0 1e3
c2 n2 0 {1/(1e3*2*3.141592653589793*p2)}
g3 0 n3 n2 0 1e-3
r3 n3 0 1e3
c3 n3 0 {1/(1e3*2*3.141592653589793*p3)}
e4 OUT vcmo n3 0 1
vcmo vcmo 0 0.6
.ends
