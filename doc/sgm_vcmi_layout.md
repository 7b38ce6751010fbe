# sgm_vcmi layout

sgm_vcmi is the replica that makes VCMI, the input common mode of both OTAs. Its layout is
drawn by `layout/sgm_vcmi.tcl` with the structures of `layout/lib.tcl` (Magic Tcl,
SKY130A), from the schematic `cells/sgm_vcmi.spice` alone. Device names, w, l, m and nets
are read from its `.subckt`, so when the sizer rewrites the netlist you only run the
generator again. The devices are sorted by what they are, not by name:

| group | how it is recognised |
|---|---|
| current sources XMB, XMT, XMS | pfets whose bulk is their source |
| level device XMF | the bulk-driven pfet (bulk not its source) whose source is a port |
| replica XMR | the bulk-driven pfet whose source is an inner net |
| decoupling capacitor XCD | the cap_mim_m3_1, top plate first |

The gate net of XMF and XMR is the ground, and it must be the same net for both.

The result is one flat cell, `build/mag/sgm_vcmi.mag`, with its plot marks beside it. You
draw it with:

    make layout          # magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sgm_vcmi.tcl, after the two OTAs

## Floorplan (bottom to top)

| part | what is drawn |
|---|---|
| XMF | folded into the row count that gives the smallest cell (13 rows for its 464 fingers now), fingers in pairs sharing a drain, a dummy at each end of each row. All rows share one n-well, the device's bulk SR, inside one n+ ring to SR. An n+ tap strip crosses the ring between each two rows, which keeps every finger within 15 um of a well tap (LU.3). A p+ ring to VSS closes the well |
| XMR | the same structure in one row, in its own n-well, the bulk VCMI, with an n+ ring to VCMI and a p+ ring to VSS |
| XMB, XMT, XMS | one row in a VDD n-well with an n+ ring to VDD, finger pairs spread along the row as in sgm_ota1's current sources. A single finger starts its own diffusion with its own dummies |
| XCD (MIM, 30 x 30) | over XMF, the metal3 bottom plate (VSS) facing the devices with via2 tabs onto VSS tracks, the metal4 top plate (VCMI) brought to the VCMI trunk by a stacked via3/via2/via1 |

XMR and the sources fold into the fewest rows that are no wider than XMF. In each row the
drains run on a metal2 track above and the sources on one below. The n+ and p+ rings of a
bulk-driven well reach tracks of their own below the well by metal1 stubs at the ring
corners. The tracks end on vertical metal1 trunks, three in the left channel (SR, IBIAS,
VDD) and two in the right (VSS, then VCMI outermost for the top plate's via stack).

The cell is 54.47 x 98.81 um, 5382 um2 (signoff's `sgm_vcmi.area_um2`) with the netlist
of commit b976634 in `cells/sgm_vcmi.spice`. It passes DRC and LVS in the CI run of that
commit (`signoff run signoff/dsm.toml`). Magic extracts 511 devices: 478 fingers, 32
dummies and the MIM.

## Ports

The ports are labelled on their trunks in metal1, numbered in `.subckt` order.

| pin | label | what it is |
|---|---|---|
| VCMI | port 1 | the output, XMF's source, XMR's well and XCD's top plate |
| IBIAS | port 2 | the bias current in, XMB's diode |
| VDD | port 3 | the supply, the sources' n-well |
| VSS | port 4 | the ground, the only substrate tie (the two p+ rings) |
| SR | plain label | the replica's source and XMF's well, which benches probe as xvcmi.sr |

## Dummies and LVS

A dummy has drain, gate and source on the end net of its row: VCMI in XMF, SR in XMR and
VDD among the sources. signoff drops such devices before netgen is called, so the
schematic needs no dummies. The extracted netlist that the benches simulate keeps them,
and XMF's dummies add their diffusion and gate to VCMI, which XCD decouples anyway.

## Limits of the generator

- All devices are pfets, with one level device, one replica and at least one current source.
- One MIM with m = 1. A row count whose plate has no VSS track under it, clear of other
  nets' tracks, is skipped.
- Gate length at least 0.58 um, as in `layout/lib.tcl`.
- The current sources share one w, l and source, as `mosarray_draw` asks.
