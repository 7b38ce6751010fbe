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
never committed. The run folders are `build/char/PROCESS`. Each holds its deck and
ngspice's whole output, ngspice.log. The raw file is deleted once the tables are written,
and no other file in the run folder is touched.

A run writes its tables into a staging folder of its own under `-out`
(`.char-stage-PID`), and they replace the old tables of the same names only when every
process has succeeded; a failing process leaves every old table as it was, and no new
one. A lock file, `-out/.char-lock`, holds the running command's process id, so a second
run into the same `-out` is refused while one runs; the lock of a run that has ended (a
killed one) is taken over with a line that says so. Every table of a process is made and
checked before the first file is written, and each file is written through a temporary
name. A failed ngspice run, a raw file that does not
match the grid, or a value that the models give as nan or inf writes no table. When
ngspice fails, the first line of the error gives the cause that ngspice printed, such as
`could not find a valid modelname for m.xpfet_01v8_0.msky130_fd_pr__pfet_01v8
(pshort_model) at w 0.3, l 1`, and names the log. With more than one process, the last
line names the first process that failed and its cause.

On commit 6114760, 2026-12-23, `taskset -c 0,1 make char` took 63.3 s of wall time on two
cores for all three processes. It wrote 210 tables, 150.6 MB in all.

The options `-devices`, `-l`, `-vsb`, `-vds` and `-w DEVICE=W` narrow the run. The
cut-down tables under tests/cases/lut were made with them:

    bin/secgm char -corners tt -l 1,2 -vsb -0.2,0,0.2 -vds 0.01,0.6 -out tests/cases/lut -run build/char-cut

build/lut holds the full tables that the sizer reads. A run narrowed in its grid or in a
width (`-l`, `-vsb`, `-vds` or `-w`) must therefore name another `-out`. A run narrowed only
in `-devices` or `-corners` writes the same full-grid tables and may go to build/lut.

Every value is written with `%g`, in the deck, in the header and in the file name, so
`-l 1.0` makes the table of L 1. A run writes a device's whole L grid into its folder and
removes that device's tables at other L there, so that a folder holds the grid of one
run.

### What `char` refuses

Every option is checked before any run starts. A refused input prints one line on stderr
that names the option and the cause, and the command exits 1 without making a folder or
writing a file.

| option or input | accepted | reason for the bound |
|---|---|---|
| any number | plain decimal with an optional exponent | nan, inf, hex such as 0x10, padded text and overflow to infinity are refused |
| an unknown option, one given twice, one with no value, a word | refused | |
| `-corners` | processes of the specification's corners (tt, ss, ff), each once | |
| `-devices` | the three devices above, each once, by the tables' names (pfet_01v8) or the kit's (sky130_fd_pr__pfet_01v8) | the cells name the kit's devices in full |
| `-l` | 0.15 to 8 um, each once | the span of the full grid |
| `-vsb` | -0.4 to 1.26 V, each once | the span of the full grid |
| `-vds` | 0.01 to 1.26 V, each once | the span of the full grid |
| `-w DEVICE=W` | each device of the run once, by either name, W from 0.42 um up to, not including, 1010 um | the kit's models bin each of the three devices over this span; pfet_01v8 at W 0.3 has no model |
| two values that `%g` writes alike, such as 1.0000001 and 1.0000002 | refused | they would name one table |
| `-out` of a run narrowed by `-l`, `-vsb`, `-vds` or `-w` | any folder but build/lut | build/lut holds the full tables |
| `-out`, `-run` | a folder that exists or can be made | |
| `-out` while another run writes into it | refused | the runs' tables would mix |
| `-kit` | a plain folder name, of a kit with a model library under `$PDK_ROOT` | the kit names a folder under `-out` |

### Table format

A table is text. Its header lines start with `#` and give `key = value`.

| key | value |
|---|---|
| generator, command | secgm/char.tcl and the bin/secgm command that ran it |
| kit, model | the kit, and the model library file named from `$PDK_ROOT` |
| process, temp | the corner's process and temperature (C) |
| device, w, l | the device, its finger width and its L (um) |
| l_grid | the L grid of the run that made the table (um) |
| vsb, vds, vgs | the grid, as lists |
| columns | `vsb vds vgs id gm gmbs gds cgg vth` |
| units | V V V A S S S F V |

One row follows for each grid point, VSB outermost and VGS innermost. `id` and `vth` are
magnitudes. Every number is written with `%g` or `%.6g`, and the file name gives L the
way the header does.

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

`-w` is the finger width of the tables you want, by default the device's own width in the
first table of this guide. A table's header must give that width, so tables made with
`char -w` are read only when you ask for their width, and a header whose width was edited
is refused.

The lookup brackets L in the header's l_grid, and every table that brackets it must be
there. A table deleted from the middle of the grid is therefore an error, and the lookup
never interpolates across the gap.

Without `PDK_ROOT` the lookup still works, because it reads only the tables. The kit's
name is then not checked against a model library, and a kit with no tables is reported as
missing tables.

Between grid points the lookup interpolates linearly in L, VSB, VDS and VGS. The ratios
and vth are interpolated as they are, while ID/W, fT and gds are interpolated in their
logarithm, because they change by decades over the VGS grid. At a grid point the answer is
the row itself.

By gm/ID the lookup takes the side of the curve above its peak, where gm/ID falls as VGS
rises. Where the curve rises again on that side, the lowest VGS that gives the gm/ID is
returned.

### What `lookup` refuses

A refused request prints one line on stderr that names the option, file or line and the
cause, and `bin/secgm lookup` exits 1. Nothing is extrapolated. Each error carries its
own error code, so that a caller can tell the failures apart.

| input | error | error code |
|---|---|---|
| a number that is not a plain finite decimal; `-l`, `-gm_id` or `-w` at or below 0 | names the option | SECGM VALUE TYPE or RANGE |
| an unknown option, one given twice, one missing, both or neither of `-vgs` and `-gm_id` | names the option | SECGM LUT USAGE |
| a device not in the first table of this guide | `-device 'NAME' is not characterised`, with the devices | SECGM LUT UNKNOWN |
| a process that is not a process of the specification's corners | `-corner 'NAME' is not characterised`, with the processes | SECGM LUT UNKNOWN |
| a temperature that the corners do not pair with the process | `-temp T is not characterised at PROCESS`, with its temperatures | SECGM LUT UNKNOWN |
| a kit with no model library under `$PDK_ROOT` | `-kit 'NAME' is not characterised` | SECGM LUT UNKNOWN |
| a characterised name with no tables under `-dir` | `no tables of DEVICE ... (run bin/secgm char)` | SECGM LUT MISSING |
| a grid point whose table is gone | `no table of DEVICE at L L in FOLDER, which its characterisation's grid lists (rerun bin/secgm char)` | SECGM LUT MISSING |
| tables of one device in one folder that give two L grids | names both files and their grids | SECGM LUT HEADER |
| a header that lacks a key or gives one twice, or whose columns differ | names the file and the key | SECGM LUT HEADER |
| a header number that is not a plain finite decimal, or that starts with a zero digit followed by another digit | names the file, the line and the key | SECGM LUT HEADER |
| a header whose l_grid, vsb or vds does not rise or leaves the span of the full grid, whose l is not on its l_grid, or whose vgs is not the characterisation's sweep | names the file | SECGM LUT HEADER |
| a header whose device or l disagrees with the file name, or whose kit, process, temp or w disagrees with the request | names the file and the key | SECGM LUT HEADER |
| a short row, a row out of grid order, too few or too many rows | names the file, and the line of a bad row | SECGM LUT ROW |
| a row number that is nan, inf, hex or a word, that starts with a zero digit followed by another digit, or that overflows a double | names the file, the line and the column | SECGM LUT ROW |
| a point outside the grid | `AXIS X is outside the table's LO to HI` | SECGM LUT RANGE |
| a gm/ID above the curve's peak or below its least value | names the peak or the least value | SECGM LUT GMID |
| a point where the table holds no positive current | names the VGS | SECGM LUT VALUE |

Tcl reads a number that starts with a zero digit followed by another digit, such as 010,
as octal, so such a number is refused in a table although char never writes one.

## Accuracy

`make test` holds one point of each device, each with its own L, bias sense and VDS,
against an operating-point deck of plain sources within 1 %. The committed cut-down
tables and a small characterisation run made during the test are both checked.

`make check-prediction` solves every device of sgm_ota1 at its operating point from the
tables alone, at every corner, and compares gm and gmb with ngspice's operating point of
the same netlist. The errors are given in "sgm_ota1: sizing, analysis and sign-off".

## What the tables show

The plots are made by `make plots` from the tables at tt, 27 C, VDS 0.6 V. On commit
6114760, 2026-12-23, they were made from the tables of `make char` on that commit.

`make plots` fails with one line, naming the first point it could not look up, when a
table it needs is missing or does not reach the point's L, VSB or VDS. Only a gm/ID that a
curve never reaches leaves its point out of a curve. The data files are written once
every point has been looked up, each through a temporary name.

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
