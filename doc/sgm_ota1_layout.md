# sgm_ota1 layout

The layout of sgm_ota1 is drawn by `layout/sgm_ota1.tcl` with the OTA generator
`layout/ota.tcl` and the structures of `layout/lib.tcl` (Magic Tcl, SKY130A), from the
schematic `cells/sgm_ota1.spice` alone. sgm_ota2 has the same topology, and
`layout/sgm_ota2.tcl` draws it with the same generator from `cells/sgm_ota2.spice`.
Device names, w, l, m and nets are read from its `.subckt`. The devices are sorted by what
they are, not by name:

| group | how it is recognised |
|---|---|
| bulk-driven input pair | pfets whose bulk is not their source |
| current sources | pfets whose bulk is their source |
| mirror and second stage | nfets, one array for each gate length |
| Miller capacitor | the cap_mim_m3_1 |
| nulling resistor | the res_xhigh_po_0p35 |

The result is one flat cell, `build/mag/sgm_ota1.mag`. You draw it and plot it with:

    make layout          # magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sgm_ota1.tcl
    make png             # signoff extract, then klayout -zz -r layout/plot.py into doc/sgm_ota1_layout.png

All coordinates in the generators are integer nanometres on the 5 nm grid. A drawing
procedure returns a shape dict (rectangles, outer box and the structure's own keys) in
place of painting, so the caller can measure and move a structure before it is painted.

![sgm_ota1 layout](sgm_ota1_layout.png)

## Floorplan (bottom to top)

| part | what is drawn |
|---|---|
| nulling resistor XRZ | a row of its own at the bottom: the res_xhigh_po_0p35 body (0.35 um wide, the model's l less 0.16 um long) between two xpc heads of 2.16 um, each with an mcon and a met1 stub down to a metal2 track (N1 and NZ), with 1.5 um of room round it for its implants |
| nfets XMN3, then XMN1 and XMN2 | one array for each gate length, the longer nearer the pair: XMN3 (L 0.58 um) in its own row, the mirror (L 4 um) in one row with its fingers in pairs sharing a drain, interdigitated; in an array the first gate net's pads are above and the other's below; a dummy at each end of each row (d = g = s = VSS); each array in its own p+ guard ring to VSS |
| input pair XMP1 (A), XMP2 (B) | 2x2 common centroid: A1 B1 over B2 A2, 28 fingers a segment (m = 56). Each segment in its own n-well, which is the device's bulk and so the input (INN for A, INP for B), tapped by an n+ ring inside the well; each well closed by its own p+ ring to VSS (it also takes the substrate current of the forward-biased source junctions). A poly dummy on field oxide at each end of each segment, a poly-to-diffusion space past the last source strip, its pad on the gate bus (VSS); no diffusion but the fingers' own in the well |
| current sources XMB, XMT, XMP3 | folded into the number of rows that gives the smallest cell (2 now), pairs of fingers spread evenly along the rows; each row in a VDD n-well with an n+ ring to VDD; dummies at the ends on VDD |
| XCC (MIM, cap_mim_m3_1 16.35 x 16.35) | over the current sources, metal3 bottom plate (OUT) with via2 tabs onto the OUT tracks, metal4 top plate (NZ) brought to the NZ trunk by a stacked via3/via2/via1 |

Each row carries its nets on horizontal metal2 tracks to vertical metal1 trunks, four in
the left channel (VSS, TAIL, N0, INN) and six in the right (VDD, OUT, IBIAS, INP, N1, and
NZ, the top plate's, outermost). The six ports are labelled as ports on their trunks, in the
`.subckt` order; TAIL, N0 and N1 are plain labels on theirs. One ground: VSS is the only
substrate tie.

The cell is 87.45 x 47.68 um, 4170 um2 (signoff's `sgm_ota1.area_um2`), with 690 fF of
wiring capacitance in the extracted netlist (`sgm_ota1.wiring_fF`), from `make layout` and
`signoff run signoff/dsm.toml` on the tree of commit 2d1cbc2 on 2026-12-24, with the
nulling resistor's row and the pair's poly dummies. sgm_ota2 is 35.85 x 54.89 um,
1968 um2, with 305 fF of wiring, in the same run. Before them, in the CI run of commit
efb5bc6, sgm_ota1 was 87.89 x 42.58 um, 3742 um2, and sgm_ota2 1808 um2; in the CI run of
commit b976634, sgm_ota1 was 77.57 x 42.15 um, 3270 um2, and sgm_ota2 1527 um2. The first
cut was 31.13 x 46.12 um, 1436 um2.

## Dummies and LVS

The input pair's dummies are poly lines on field oxide (see "The input wells' diffusion"):
no device, so nothing for LVS to drop. In the current sources and the nfet arrays a dummy
shares the end source/drain of its row and has its gate tied to that same net
(met1 bridge over its gate pad): drain, gate and source on one net, so it conducts nothing.
signoff's comparison drops such devices before netgen is called (`reduce` drops every
device whose d, g and s are one net; the bulk may differ), so the schematic needs no
dummies: 162 devices are extracted (145 fingers, 16 dummies, the MIM), and netgen matches
the 9 merged devices (these counts are of the cell of that time, with diffusion dummies in
the pair). The extracted netlist that the benches simulate keeps the dummies.

Cost of the dummies in the pair: an end dummy's gate and diffusion face the input well. A
pfet w=4 l=1 with d = g = s against its well, tt, showed 9 fF (gate 0.2 V below the well)
to 25 fF (gate 0.3 V above, accumulation) at 1 MHz (a one-off ngspice run). With 5-finger
segments (the first draw, m = 10) each segment had one dummy on TAIL and one on its drain,
about 12 fF from N1 (or N0) onto an input well; the pair was then made m = 12, so that
every segment has an even finger count and both its end dummies sit on TAIL, which is the
pair's common source. Those dummies on TAIL later turned out to carry the whole TAIL
node's diffusion in the extraction, and the pair's dummies became poly on field oxide.

## The input wells' diffusion

Every p+ diffusion on TAIL inside an input well is a junction that the input forward-biases
(0.14 to 0.15 V at every corner, from sgm_vcmi), and at the hot corners its current is the
input current and its charge per cycle a signal-dependent error (design review R14, R29 to
R31). Where the drawn TAIL diffusion of the pair comes from, measured on the cells of
commit 3945b74 (`make layout`, then `make wells-layout` and `bin/secgm wells ota1` on
2026-12-24):

- *The drawn layout* (`layout/wells.py`, KLayout: p+ source/drain off the poly inside each
  n-well, with the nets of the layout's own connectivity and labels). Each of the four
  wells holds one segment of 28 fingers: 15 strips of its fingers' sources, 0.29 x 4 um
  each, and the outer strips of the two end dummies, whose drain, gate and source are all
  on TAIL. That is 17 strips, 19.72 um2 and 145.86 um of outline a well, so 39.44 um2 and
  291.7 um an input, of which the dummies' outer strips are 4.64 um2 and 34.3 um. XMT's
  drains add 16.24 um2 on TAIL in the VDD wells.
- *The sized netlist* gave each of the 56 fingers as 0.87 um2 and ps 6.435 um, 48.7 um2 and
  360 um an input: the sizer took one and a half half-strips a finger from the first cut's
  extraction, which had the same dummies.
- *The extraction* (signoff extract, Magic's ext2spice) gives each finger its own half
  strip on each side, 0.58 um2 and 4.29 um, as the layout draws. A dummy whose drain and
  source are one node has one merged terminal with that area and a second with none, and
  ext2spice fills a terminal that has no area with the whole node's area and perimeter
  (95.12 um2 and 703.56 um: the TAIL diffusion of all four wells and of XMT) on the first
  such device it writes, and 0 on the rest. Here that device is a dummy on INN, so INN's
  devices carry 131.08 um2 and 969.5 um and INP's 35.96 um2 and 266.0 um. The extraction
  hands out area per device terminal; the whole node's area lands on one device, in one
  well, wherever a terminal has none of its own.

So the real excess in each well is the dummies' two outer strips; the rest of INN's excess
is the extraction counting TAIL's diffusion twice on one dummy, which signoff's simulations
of the extracted cell then carry (6.29 nA into INN at ss_hot, 9.69 fC of signal-dependent
charge on design/ota1_junction.sp, against 1.22 nA and 2.27 fC on the schematic).

### The mend

The generator now draws the pair's end dummies as poly lines on field oxide, a
poly-to-diffusion space (0.075 um) beyond the last strip, tied to the gate bus (VSS), with
no diffusion; each segment holds its fingers' 15 source strips alone, and no device has its
drain and source on TAIL. The sizer's junction geometry counts the drawn strips (a segment
of n fingers holds floor(n/2) + 1 source strips of 0.29 x 4 um; a finger's as and ps are
its device's mean share, each strip with its whole outline), so for m = 56 a finger gets
as 0.6214 um2 and ps 4.596 um, 34.80 um2 and 257.38 um an input, where the old share of
1.5 half-strips gave 48.72 um2 and 360.36 um. The layout (`make wells-layout`: 17.40 um2 and
128.7 um in each of the four wells) and the extraction (`bin/secgm wells ota1`: 34.80 um2
and 257.40 um on each input) agree with it, and sgm_ota2's pair (m = 16) the same way:
5.80 um2 a well, 11.60 um2 an input. `make check-wells` holds this in CI; on the cells of
3945b74 it fails, INN 131.08 um2 against 48.72 um2 sized (+169 %), and sgm_ota2's INN
49.88 um2 against 13.92 um2 (+258 %), both runs of 2026-12-24.

With the resized cells of this change (doc/ota1-sizing.md, "The nulling resistor"), the
junction deck (`tclsh design/corners.tcl -cell build/extracted/sgm_ota1.spice
design/ota1_junction.sp`, which now sums the junctions of every device on INN) gives, on
the extracted cell against the schematic, 2026-12-24:

| corner | static junction current, extracted (pA) | schematic (pA) | signal-dependent span, extracted (fC) | schematic (fC) |
|---|---|---|---|---|
| tt | 1.020 | 1.020 | 0.0041 | 0.0050 |
| ss_cold | 0.0020 | 0.0020 | 0.000014 | 0.000018 |
| ss_hot | 302.8 | 302.6 | 0.767 | 0.875 |
| ff_cold | 0.0019 | 0.0019 | 0.000014 | 0.000019 |
| ff_hot | 298.9 | 298.7 | 0.766 | 0.890 |

The extracted current into INN at ss_hot is within 0.1 % of the schematic's, and a
twentieth of the 6288 pA that the extraction of 3945b74 gave; its input offset by hand,
I/(fs Cs1) = 302.8 pA / (256 kHz x 0.5 pF), is 2.37 mV, against 49 mV before. The span
is still 22 times the settling-style bound of 0.0346 fC (design review R14), which the
loop's junction term is to judge (`secgm:junction-charge`).

### Why the mend needed a nulling resistor

Drawn so on the cells of 3945b74, before any resize, the extracted phase margin at ff_hot
fell under 60 deg: 59.24 deg for sgm_ota1 and 59.67 deg for sgm_ota2 (signoff sim of
ota1_int and ota2_int at every corner, 2026-12-24), against 62.50 and 64.67 deg with the
double-counted area, whose junction capacitance on INN had lowered the loop's feedback
factor. The schematic with the counted strips gives 60.39 and 61.42 deg there, so the
layout's share is 1.1 and 1.7 deg and the model's (the bulk-driven pair's excess phase,
secgm:ota-model) about 3.3 deg. Sized again with the counted strips and the old margins,
OTA1 needed XMP3 32 for its phase margin and 7.96 uA at ff_hot against the 7.68 uA that
three current sigmas leave; with the layout share measured again (5.0 deg) no tail within
8 uA met both noise and phase margin, and a lower gm/ID in the mirror made the noise worse
(flicker), not better.

A nulling device in series with Cc (between N1 and the MIM's top plate) moves the Miller
zero out of the right half-plane. One-off `signoff sim` runs of ota1_int and ota1_ac on the
schematic with the counted strips, every corner, 2026-12-24 (phase margin, least of the two
phases):

| nulling device | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| none | 64.63 | | | 62.81 | 60.39 |
| ideal 15 kOhm | | | 69.75 | 68.02 | 65.03 |
| ideal 30 kOhm | | | 74.28 | 73.06 | 69.53 |
| nfet_01v8_lvt 2/4, gate at VDD | 78.27 | -6.94 | 86.33 | 71.23 | 67.47 |
| nfet_01v8_lvt 2/2, gate at VDD | 71.95 | 41.74 | 76.69 | 67.25 | 63.95 |
| res_xhigh_po_0p35, l 3 um | 71.68 | 75.79 | 72.83 | 69.25 | 66.12 |
| res_xhigh_po_0p35, l 5 um | 76.28 | 81.45 | 77.87 | 73.45 | 69.86 |

(Blank cells were not run.) A MOS in triode turns off at ss_cold, where VDD is 1.14 V and
N1 sits near 0.55 V with the body at VSS, so the UGF jumps to 14.3 MHz and the loop rings;
the kit's high-resistance poly holds at every corner, and 5 um of it (about 28 kOhm) gives
9.5 deg at ff_hot with the UGF 2 to 3 % up. In Magic's SKY130A technology that resistor is
the type uhrpoly, 0.35 um wide, between xpc contact heads that reach at least 2.16 um past
it, 0.48 um from other poly and from diffusion, and it extracts with l as the drawn body
plus 0.16 um; the generator draws it so (the floorplan's first row), and DRC and LVS pass.
The OTAs now carry it, and both were sized again (doc/ota1-sizing.md, "The nulling
resistor").

## Limits of the generator

- Gate length at least 0.58 um (a via on every gate pad between the source/drain stubs);
  shorter is refused with a message.
- Two gate nets at most among the nfets of one gate length (one row of pads above, one
  below); the current sources share one gate length.
- The pair's gate must be the substrate net (its gate bus also takes the p+ rings).
- One MIM with m = 1; any w and l that fit.
- Finger counts any integer: an odd count leaves a single finger, which starts a new
  diffusion with its own dummies (e.g. the `tail_quarter` fault's XMT m=3 and XMN3's m=7;
  m = 1, 3, 7 and 9 were drawn and passed DRC and LVS).
