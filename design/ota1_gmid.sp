* ota1_gmid: gm/ID sweep for the first cut of sgm_ota1
.param vfwd=0.2 ipair=1u
vd d 0 0.45

* Pair devices: 1 uA into the source, gate at 0 V, bulk 0.20 V below the source
* The E sources make the bulk follow the source, so every device keeps the same forward
* bias whatever its source voltage. Fingers 2, 5, 10, 20 of 4 um at each L.
* L 0.5
i1 0 s1 {ipair}
e1 b1 0 s1 0 1
v1 b1 bb1 {vfwd}
x1 d 0 s1 bb1 sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=2
i2 0 s2 {ipair}
e2 b2 0 s2 0 1
v2 b2 bb2 {vfwd}
x2 d 0 s2 bb2 sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=5
i3 0 s3 {ipair}
e3 b3 0 s3 0 1
v3 b3 bb3 {vfwd}
x3 d 0 s3 bb3 sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=10
i4 0 s4 {ipair}
e4 b4 0 s4 0 1
v4 b4 bb4 {vfwd}
x4 d 0 s4 bb4 sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=20
* L 1
i5 0 s5 {ipair}
e5 b5 0 s5 0 1
v5 b5 bb5 {vfwd}
x5 d 0 s5 bb5 sky130_fd_pr__pfet_01v8 w=4 l=1 m=2
i6 0 s6 {ipair}
e6 b6 0 s6 0 1
v6 b6 bb6 {vfwd}
x6 d 0 s6 bb6 sky130_fd_pr__pfet_01v8 w=4 l=1 m=5
i7 0 s7 {ipair}
e7 b7 0 s7 0 1
v7 b7 bb7 {vfwd}
x7 d 0 s7 bb7 sky130_fd_pr__pfet_01v8 w=4 l=1 m=10
i8 0 s8 {ipair}
e8 b8 0 s8 0 1
v8 b8 bb8 {vfwd}
x8 d 0 s8 bb8 sky130_fd_pr__pfet_01v8 w=4 l=1 m=20
* L 2
i9 0 s9 {ipair}
e9 b9 0 s9 0 1
v9 b9 bb9 {vfwd}
x9 d 0 s9 bb9 sky130_fd_pr__pfet_01v8 w=4 l=2 m=2
i10 0 s10 {ipair}
e10 b10 0 s10 0 1
v10 b10 bb10 {vfwd}
x10 d 0 s10 bb10 sky130_fd_pr__pfet_01v8 w=4 l=2 m=5
i11 0 s11 {ipair}
e11 b11 0 s11 0 1
v11 b11 bb11 {vfwd}
x11 d 0 s11 bb11 sky130_fd_pr__pfet_01v8 w=4 l=2 m=10
i12 0 s12 {ipair}
e12 b12 0 s12 0 1
v12 b12 bb12 {vfwd}
x12 d 0 s12 bb12 sky130_fd_pr__pfet_01v8 w=4 l=2 m=20

* Mirror devices: nfet_01v8_lvt diodes at 1 uA
i21 0 g21 1u
x21 g21 g21 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=2
i22 0 g22 1u
x22 g22 g22 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=2
i23 0 g23 1u
x23 g23 g23 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 m=2

* Current sources: pfet_01v8 diodes, 0.5 uA in 2 fingers
vdd vdd 0 {vdd}
i31 g31 0 0.5u
x31 g31 g31 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=2
i32 g32 0 0.5u
x32 g32 g32 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2
i33 g33 0 0.5u
x33 g33 g33 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 m=2
.control
set num_threads=1
op

* Print source voltage, gm/ID, gmb/ID, gds/ID of each pair device
let gm1 = @m.x1.msky130_fd_pr__pfet_01v8[gm]/1u
let gmb1 = @m.x1.msky130_fd_pr__pfet_01v8[gmbs]/1u
let gds1 = @m.x1.msky130_fd_pr__pfet_01v8[gds]/1u
echo "pair L 0.5 fingers 2: vs $&v(s1) V, gm/ID $&gm1, gmb/ID $&gmb1, gds/ID $&gds1 1/V"
let gm2 = @m.x2.msky130_fd_pr__pfet_01v8[gm]/1u
let gmb2 = @m.x2.msky130_fd_pr__pfet_01v8[gmbs]/1u
let gds2 = @m.x2.msky130_fd_pr__pfet_01v8[gds]/1u
echo "pair L 0.5 fingers 5: vs $&v(s2) V, gm/ID $&gm2, gmb/ID $&gmb2, gds/ID $&gds2 1/V"
let gm3 = @m.x3.msky130_fd_pr__pfet_01v8[gm]/1u
let gmb3 = @m.x3.msky130_fd_pr__pfet_01v8[gmbs]/1u
let gds3 = @m.x3.msky130_fd_pr__pfet_01v8[gds]/1u
echo "pair L 0.5 fingers 10: vs $&v(s3) V, gm/ID $&gm3, gmb/ID $&gmb3, gds/ID $&gds3 1/V"
let gm4 = @m.x4.msky130_fd_pr__pfet_01v8[gm]/1u
let gmb4 = @m.x4.msky130_fd_pr__pfet_01v8[gmbs]/1u
let gds4 = @m.x4.msky130_fd_pr__pfet_01v8[gds]/1u
echo "pair L 0.5 fingers 20: vs $&v(s4) V, gm/ID $&gm4, gmb/ID $&gmb4, gds/ID $&gds4 1/V"
let gm5 = @m.x5.msky130_fd_pr__pfet_01v8[gm]/1u
let gmb5 = @m.x5.msky130_fd_pr__pfet_01v8[gmbs]/1u
let gds5 = @m.x5.msky130_fd_pr__pfet_01v8[gds]/1u
echo "pair L 1 fingers 2: vs $&v(s5) V, gm/ID $&gm5, gmb/ID $&gmb5, gds/ID $&gds5 1/V"
let gm6 = @m.x6.msky130_fd_pr__pfet_01v8[gm]/1u
let gmb6 = @m.x6.msky130_fd_pr__pfet_01v8[gmbs]/1u
let gds6 = @m.x6.msky130_fd_pr__pfet_01v8[gds]/1u
echo "pair L 1 fingers 5: vs $&v(s6) V, gm/ID $&gm6, gmb/ID $&gmb6, gds/ID $&gds6 1/V"
let gm7 = @m.x7.msky130_fd_pr__pfet_01v8[gm]/1u
let gmb7 = @m.x7.msky130_fd_pr__pfet_01v8[gmbs]/1u
let gds7 = @m.x7.msky130_fd_pr__pfet_01v8[gds]/1u
echo "pair L 1 fingers 10: vs $&v(s7) V, gm/ID $&gm7, gmb/ID $&gmb7, gds/ID $&gds7 1/V"
let gm8 = @m.x8.msky130_fd_pr__pfet_01v8[gm]/1u
let gmb8 = @m.x8.msky130_fd_pr__pfet_01v8[gmbs]/1u
let gds8 = @m.x8.msky130_fd_pr__pfet_01v8[gds]/1u
echo "pair L 1 fingers 20: vs $&v(s8) V, gm/ID $&gm8, gmb/ID $&gmb8, gds/ID $&gds8 1/V"
let gm9 = @m.x9.msky130_fd_pr__pfet_01v8[gm]/1u
let gmb9 = @m.x9.msky130_fd_pr__pfet_01v8[gmbs]/1u
let gds9 = @m.x9.msky130_fd_pr__pfet_01v8[gds]/1u
echo "pair L 2 fingers 2: vs $&v(s9) V, gm/ID $&gm9, gmb/ID $&gmb9, gds/ID $&gds9 1/V"
let gm10 = @m.x10.msky130_fd_pr__pfet_01v8[gm]/1u
let gmb10 = @m.x10.msky130_fd_pr__pfet_01v8[gmbs]/1u
let gds10 = @m.x10.msky130_fd_pr__pfet_01v8[gds]/1u
echo "pair L 2 fingers 5: vs $&v(s10) V, gm/ID $&gm10, gmb/ID $&gmb10, gds/ID $&gds10 1/V"
let gm11 = @m.x11.msky130_fd_pr__pfet_01v8[gm]/1u
let gmb11 = @m.x11.msky130_fd_pr__pfet_01v8[gmbs]/1u
let gds11 = @m.x11.msky130_fd_pr__pfet_01v8[gds]/1u
echo "pair L 2 fingers 10: vs $&v(s11) V, gm/ID $&gm11, gmb/ID $&gmb11, gds/ID $&gds11 1/V"
let gm12 = @m.x12.msky130_fd_pr__pfet_01v8[gm]/1u
let gmb12 = @m.x12.msky130_fd_pr__pfet_01v8[gmbs]/1u
let gds12 = @m.x12.msky130_fd_pr__pfet_01v8[gds]/1u
echo "pair L 2 fingers 20: vs $&v(s12) V, gm/ID $&gm12, gmb/ID $&gmb12, gds/ID $&gds12 1/V"

* Print VGS, gm/ID, gds/ID of each mirror device
let gm21 = @m.x21.msky130_fd_pr__nfet_01v8_lvt[gm]/1u
let gds21 = @m.x21.msky130_fd_pr__nfet_01v8_lvt[gds]/1u
echo "mirror nfet_01v8_lvt L 0.5 fingers 2 at 1 uA: vgs $&v(g21) V, gm/ID $&gm21, gds/ID $&gds21 1/V"
let gm22 = @m.x22.msky130_fd_pr__nfet_01v8_lvt[gm]/1u
let gds22 = @m.x22.msky130_fd_pr__nfet_01v8_lvt[gds]/1u
echo "mirror nfet_01v8_lvt L 1 fingers 2 at 1 uA: vgs $&v(g22) V, gm/ID $&gm22, gds/ID $&gds22 1/V"
let gm23 = @m.x23.msky130_fd_pr__nfet_01v8_lvt[gm]/1u
let gds23 = @m.x23.msky130_fd_pr__nfet_01v8_lvt[gds]/1u
echo "mirror nfet_01v8_lvt L 2 fingers 2 at 1 uA: vgs $&v(g23) V, gm/ID $&gm23, gds/ID $&gds23 1/V"

* Print VSG of each current source
let vsg31 = v(vdd) - v(g31)
echo "source pfet_01v8 L 1 fingers 2 at 0.5 uA: vsg $&vsg31 V"
let vsg32 = v(vdd) - v(g32)
echo "source pfet_01v8 L 2 fingers 2 at 0.5 uA: vsg $&vsg32 V"
let vsg33 = v(vdd) - v(g33)
echo "source pfet_01v8 L 4 fingers 2 at 0.5 uA: vsg $&vsg33 V"
.endc
.end
