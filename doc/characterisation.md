# Characterisation tables

secgm sizes circuits from tables of each device's small-signal figures against its bias,
taken from the kit's models by ngspice. This guide tells you what the tables hold, how to
make them, and how to look a device up. The sizer and the prediction check read the same
tables through the same lookup.

## Devices and grid

Each table describes one finger of one device at one corner, one temperature and one L.
The models are binned in W and L, so the finger width is fixed per device type and the
sizer changes the finger count only. A device drawn with `w=4 m=12` is 12 fingers of the
4 um table.

| device | finger width (um) | used for |
|---|---|---|
| sky130_fd_pr__pfet_01v8 | 4 | bulk-driven input pairs, tails, mirrors, loads |
| sky130_fd_pr__nfet_01v8 | 2 | switches and logic |
| sky130_fd_pr__nfet_01v8_lvt | 2 | mirrors, second stages, switches |

| axis | values |
|---|---|
| L (um) | 0.15 0.18 0.25 0.35 0.5 0.58 0.75 1 1.5 2 3 4 6 8 |
| VSB (V) | -0.4 -0.3 -0.25 -0.2 -0.15 -0.1 -0.05 0 0.1 0.2 0.4 0.7 1 1.26 |
| VDS (V) | 0.01 0.05 0.1 0.15 0.2 0.3 0.4 0.5 0.6 0.8 1 1.26 |
| VGS (V) | 0 to 1.275 in 25 mV (52 points) |

Every voltage is a magnitude in the device's own sense, so a p device at VGS 0.85 V has
its gate 0.85 V below its source. VSB below 0 is forward bias, which is where a
bulk-driven pair works. VDS 10 mV gives switch Ron, and VSB up to 1.26 V covers a switch
whose source sits near the rail.

The tables are made at every process and temperature of the specification's corners: tt
at 27 C, and ss and ff at -20 C and 85 C. Each process runs as one ngspice process that
loads the model library once and sweeps every device, every L and every temperature, on
one thread and in its own run folder. The three processes run in parallel.

## Making the tables

    make char                      # the same as: bin/secgm char
    bin/secgm char -corners tt     # one process only

Each process prints a line as it finishes a temperature, then the number of tables and the
time it took. The tables go to `build/lut/sky130A/PROCESS_tTEMP/DEVICE_lL.tbl` and are
never committed. The run folders are `build/char/PROCESS`. Each holds its deck; the raw
file is deleted once the tables are written. A failed ngspice run or a raw file that does
not match the grid writes no table.

On commit 6114760, 2026-12-23, `taskset -c 0,1 make char` took 63.3 s of wall time on two
cores for all three processes. It wrote 210 tables, 150.6 MB in all.

The options `-devices`, `-l`, `-vsb`, `-vds` and `-w DEVICE=W` narrow the run. The
cut-down tables under tests/cases/lut were made with them:

    bin/secgm char -corners tt -l 1,2 -vsb -0.2,0,0.2 -vds 0.01,0.6 -out tests/cases/lut -run build/char-cut

### Table format

A table is text. Its header lines start with `#` and give `key = value`.

| key | value |
|---|---|
| generator, command | secgm/char.tcl and the bin/secgm command that ran it |
| kit, model | the kit, and the model library file named from `$PDK_ROOT` |
| process, temp | the corner's process and temperature (C) |
| device, w, l | the device, its finger width and its L (um) |
| vsb, vds, vgs | the grid, as lists |
| columns | `vsb vds vgs id gm gmbs gds cgg vth` |
| units | V V V A S S S F V |

One row follows for each grid point, VSB outermost and VGS innermost. `id` and `vth` are
magnitudes. A table whose header lacks a key, whose rows are short, out of grid order,
too few or too many, or which holds a word where a number belongs, is refused.

## Looking up

    bin/secgm lookup -device pfet_01v8 -corner tt -temp 27 -l 1 -vds 0.6 -vsb 0 -gm_id 15

prints, from the tables of commit 6114760:

    id_w = 2.7601e-07
    gm_id = 15
    gmb_id = 4.01815
    gds_id = 0.0435343
    ft = 1.46447e+08
    vgs = 1.05337
    vth = 1.01384
    ron_w = 8.32229e+07

| quantity | meaning | unit |
|---|---|---|
| id_w | drain current per um of width | A/um |
| gm_id, gmb_id, gds_id | gm, gmbs and gds over the drain current | 1/V |
| ft | gm / (2 pi cgg) | Hz |
| vgs | the gate-source voltage of the point | V |
| vth | the model's threshold voltage | V |
| ron_w | W / gds, the on resistance of 1 um of width; ask at `-vds 0.01` | ohm um |

Name the quantities you want after the options, or none for all of them. Give either
`-vgs` or `-gm_id`. `-corner` is the process (tt, ss or ff) and `-temp` one of its
temperatures. `-dir` and `-kit` select other tables.

Between grid points the lookup interpolates linearly in L, VSB, VDS and VGS. The ratios
and vth are interpolated as they are, while ID/W, fT and gds are interpolated in their
logarithm, because they change by decades over the VGS grid. At a grid point the answer is
the row itself.

By gm/ID the lookup takes the side of the curve above its peak, where gm/ID falls as VGS
rises. Where the curve rises again on that side, the lowest VGS that gives the gm/ID is
returned.

A request outside the grid fails with a message that names the axis and the grid's span;
nothing is extrapolated. So does a gm/ID above the curve's peak or below its least value,
a temperature or process with no tables, and a point where the table holds no positive
current.

## Accuracy

`make test` holds one point of each device, each with its own L, bias sense and VDS,
against an operating-point deck of plain sources within 1 %. The committed cut-down
tables and a small characterisation run made during the test are both checked.

`make ota1-predict` looks up every device of sgm_ota1 at the ota1_ac bench's operating
point at every corner and compares gm and gmb with ngspice's. On commit 6114760,
2026-12-23, the worst errors were 0.69 % on gm and 0.68 % on gmb. The table is in
"sgm_ota1: the first cut", section "gm and gmb from the tables".

## What the tables show

The plots are made by `make plots` from the tables at tt, 27 C, VDS 0.6 V. On commit
6114760, 2026-12-23, they were made from the tables of `make char` on that commit.

![pfet_01v8](plots/pfet_01v8.png)

![nfet_01v8](plots/nfet_01v8.png)

![nfet_01v8_lvt](plots/nfet_01v8_lvt.png)

Note these properties of the models when you size:

- pfet_01v8 has a threshold near 1.0 V at tt (1.014 V at L 1 um, VSB 0). With the gate at
  VSS, a bulk-driven pair therefore works at moderate gm/ID. The sgm_ota1 pair runs at VSG
  0.71 to 0.95 V over the corners.
- pfet_01v8's gm/ID flattens near 17 in moderate inversion. At L 1 um, VSB 0 and tt it
  stays between 17.3 and 17.8 from VGS 0.85 to 0.95 V, while ID/W grows 5.7 times. There,
  gm/ID fixes ID/W poorly, so set the current density from ID/W instead.
- At L 0.15 um, pfet_01v8's gm/ID rises again above its peak: 14.9 at VGS 0.6 V, 15.2 at
  0.65 V, then it falls. This is the case in which the lookup returns the lowest VGS.
- Forward bias raises gmb/ID. At L 1 um, VDS 0.6 V and gm/ID 17, pfet_01v8 gives 4.65
  at VSB 0 and 5.46 at 0.2 V of forward bias.
