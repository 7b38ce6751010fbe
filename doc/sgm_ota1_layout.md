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
| nfets XMN3, then XMN1 and XMN2 | one array for each gate length, the longer nearer the pair: XMN3 (L 0.58 um) in its own row, the mirror (L 4 um) in one row with its fingers in pairs sharing a drain, interdigitated; in an array the first gate net's pads are above and the other's below; a dummy at each end of each row (d = g = s = VSS); each array in its own p+ guard ring to VSS |
| input pair XMP1 (A), XMP2 (B) | 2x2 common centroid: A1 B1 over B2 A2, 28 fingers a segment (m = 56). Each segment in its own n-well, which is the device's bulk and so the input (INN for A, INP for B), tapped by an n+ ring inside the well; each well closed by its own p+ ring to VSS (it also takes the substrate current of the forward-biased source junctions). A dummy at each end of each segment |
| current sources XMB, XMT, XMP3 | folded into the number of rows that gives the smallest cell (2 now), pairs of fingers spread evenly along the rows; each row in a VDD n-well with an n+ ring to VDD; dummies at the ends on VDD |
| XCC (MIM, cap_mim_m3_1 16.35 x 16.35) | over the current sources, metal3 bottom plate (OUT) with via2 tabs onto the OUT tracks, metal4 top plate (N1) brought to the N1 trunk by a stacked via3/via2/via1 |

Each row carries its nets on horizontal metal2 tracks to vertical metal1 trunks, four in
the left channel (VSS, TAIL, N0, INN) and five in the right (VDD, OUT, IBIAS, INP, N1, the
top plate's outermost). The six ports are labelled as ports on their trunks, in the
`.subckt` order; TAIL, N0 and N1 are plain labels on theirs. One ground: VSS is the only
substrate tie.

The cell is 87.89 x 42.58 um, 3742 um2 (signoff's `sgm_ota1.area_um2`), with 705 fF of
wiring capacitance in the extracted netlist (`sgm_ota1.wiring_fF`). These figures come
from `make layout` and `signoff run signoff/dsm.toml` in the CI run of commit efb5bc6 on
2026-12-24, after the resizing for the mismatch margins (a bias diode of 4 fingers, a 3.5
uA tail). sgm_ota2 is 36.29 x 49.81 um, 1808 um2, with 295 fF of wiring, in the same run.
Before that resizing, in the CI run of commit b976634, sgm_ota1 was 77.57 x 42.15 um, 3270
um2, and sgm_ota2 1527 um2. The first cut was 31.13 x 46.12 um, 1436 um2.

## Dummies and LVS

A dummy shares the end source/drain of its segment and has its gate tied to that same net
(met1 bridge over its gate pad): drain, gate and source on one net, so it conducts nothing.
signoff's comparison drops such devices before netgen is called (`reduce` drops every
device whose d, g and s are one net; the bulk may differ), so the schematic needs no
dummies: 162 devices are extracted (145 fingers, 16 dummies, the MIM), and netgen matches
the 9 merged devices. The extracted netlist that the benches simulate keeps the dummies.

Cost of the dummies in the pair: an end dummy's gate and diffusion face the input well. A
pfet w=4 l=1 with d = g = s against its well, tt, showed 9 fF (gate 0.2 V below the well)
to 25 fF (gate 0.3 V above, accumulation) at 1 MHz (a one-off ngspice run). With 5-finger
segments (the first draw, m = 10) each segment had one dummy on TAIL and one on its drain,
about 12 fF from N1 (or N0) onto an input well; the pair was then made m = 12, so that
every segment has an even finger count and both its end dummies sit on TAIL, which is the
pair's common source. If that input capacitance matters more than the end fingers'
diffusion environment, the dummies can become poly on field oxide.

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
