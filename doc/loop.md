# The ideal CIFF loop

secgm models the modulator's loop in discrete time before any circuit exists. The model
gives the ideal SNDR that the circuit can only lose, the integrator swings that set the
capacitor ratios, and the spectral code that every bench uses to measure a bitstream.

## The loop

The loop is second order and single bit, with two delaying integrators and feed-forward
into a passive adder (the bulk-driven CIFF paper, Section 2 and Table I). It follows the
phase table of the plan, so the decision v[n] acts in the same cycle:

    y[n]    = a1 x1[n] + a2 x2[n] + b3 u[n]
    v[n]    = +1 if y[n] >= 0, else -1
    x1[n+1] = x1[n] + b1 u[n] - c1 v[n] - g x2[n]
    x2[n+1] = x2[n] + c2 x1[n] + b2 u[n]

Both states start at 0. Signals are in full-scale units, so a sine of amplitude 1 is
0 dBFS and the bitstream's levels are +1 and -1.

The design's inputs are in design/dsm.tcl:

| input | value | note |
|---|---|---|
| a1, a2, b1, b2, b3, c1, c2 | 0.77, 0.22, 1, 0, 1, 1, 1 | the bulk-driven CIFF paper, Table I |
| g | 0.0002 | Table I. The circuit draws g = 0, because 0.0002 needs a capacitor ratio near 1:5000 |
| fs, OSR | 256 kHz, 128 | band 1 kHz. The 50 Hz configuration runs at 12.8 kHz |
| full scale | 0.3 V | sine amplitude at 0 dBFS, VREFP - VCM |
| VCM | 0.6 V | |
| OTA output range | +-0.3 V about VCM | see "Swings and integrator gains" |
| k1 = Cs1/Cf1, k2 = Cs2/Cf2 | 0.5, 0.5 | |

The option `-delay 1` makes the DAC use v[n-1] instead of v[n]. That is the extra cycle of
loop delay that design review R6 warns about, and it is there only to show what that
cycle costs.

## Running it

    bin/secgm loop -amp -6 -n 16384 -bin 11 -settle 1024 -out bits.txt

The loop runs SETTLE + N cycles on a sine and measures the last N. It prints
`name = value` lines. The main ones are listed below.

| name | meaning |
|---|---|
| sndr_db, snr_db | in-band SNDR, and SNR without the second and third harmonics |
| signal_dbfs, noise_dbfs | in-band signal and noise-plus-distortion power, relative to a full-scale sine |
| x1_peak_fs, x2_peak_fs | largest state magnitude over the whole run, start-up included |
| x1_rms_fs, x2_rms_fs | rms of the states over the N measured cycles |
| x1_peak_v, x2_peak_v, x1_rms_v, x2_rms_v | the same in volts about VCM, k1 x1 FS and k1 k2 x2 FS |
| k1_max, k2_max | the largest gains that keep this run's peaks inside the output range, k2_max at the chosen k1 |
| loop_s, fft_s | time taken by the loop and by the spectrum |

The bitstream file holds one decision a line, written as 1 or -1, after `#` header lines
that give the command, N, SETTLE, the tone bin, OSR and fs. The reader also takes +1.
`-psd FILE` writes the spectrum, one line a bin. Options you leave out come from
design/dsm.tcl. Every output file is written under a temporary name and renamed once it
is complete, so a failed run never leaves a half-written file.

`bin/secgm sweep` runs the loop from `-from` to `-to` dBFS in steps of `-step` dB. `-to`
must lie a whole number of steps above `-from`, so the sweep ends exactly on `-to`. It
prints a row per amplitude (SNDR and both peaks), then peak_sndr_db, peak_amp_dbfs and
dr_db. With `-out`, the table is written once every amplitude has run, before the peak and
the dynamic range are found. Amplitudes, in the rows and in peak_amp_dbfs, have two
decimals, or as many as `-from`, `-to` and `-step` need, up to nine (`-step 0.001` gives
three), so no two rows read alike; an option that needs more than nine is refused. A sweep
whose SNDR never falls to 0 dB, or is still at or below 0 dB at its top, gives no dynamic
range: it writes its table, prints no dr_db, says so in a note on stderr and exits 0.

`bin/secgm sndr -in FILE` measures a bitstream file. It takes the tone bin, OSR and
SETTLE from the file's header unless you give them, and fs for `-psd` likewise. A header
that gives N (and SETTLE) must match the number of bits in the file, so a file that was
cut short is refused.

An amplitude above 0 dBFS runs, because an overload study is a fair use, but the command
prints a note on stderr that the input overloads the loop and still exits 0.

### What the commands refuse

Every option is checked before the loop runs. A refused input prints one line on stderr
that names the option, file or line and the cause, and the command exits 1 without
writing any file.

| option or input | accepted | reason for the bound |
|---|---|---|
| any number | plain decimal with an optional exponent | nan, inf, hex such as 0x10, padded text and overflow to infinity are refused |
| any count | decimal digits; 010 is ten | signs, fractions and exponents are refused |
| an unknown option, one given twice, one with no value or with another option as its value | refused | |
| `-amp`, `-from`, `-to` | -300 to +20 dBFS | below -300 dBFS a tone is lost in the double-precision states; above 0 dBFS the note on overload is printed |
| `-n` | a power of two from 16 to 1048576 | the spectrum needs a power of two; `bin/secgm loop -n 1048576 -settle 0` took 43 s on one core, 40 s of it in the FFT (2026-12-23) |
| `-settle` | 0 to 1048576 | |
| `-osr` | 1 or more, putting the band edge on a whole bin | |
| `-bin` | an odd whole bin, as in "How SNDR is measured" | |
| `-fs` | above 0 | |
| `-k1`, `-k2` | above 0 | |
| `-g` | 0 to tan(pi/OSR)^2 / c2, 6.026e-4 at OSR 128 | a negative g makes the resonator's zeros real, and a larger g puts its zero, atan(sqrt(g c2)) radians a sample, above the band edge pi/OSR |
| `-delay` | 0 or 1 | |
| `-step` | above 0, a whole number of steps from `-from` to `-to`, at least 1 and at most 1000 steps | |
| `-out`, `-psd` | a file in an existing, writable folder, not a folder, not the same file twice | |
| `sndr -fs` | only with `-psd`, where it sets the frequencies | |
| `sndr -settle` | at most the file's bits less 16 | |
| `-design` | a readable design file whose inputs pass the checks below | |

The design file is checked when it is read. It must give fs, fs_50hz, VCM, full scale,
the output range, k1 and k2 above 0, OSR as a count of 1 or more, amp_dbfs and g_drawn as
numbers (g_drawn at least 0), and every loop coefficient as a number, with c2 above 0 and
g at least 0. The message names the file and the input.

A loop whose states overflow the double range stops with an error that names the sample,
and the swings refuse a state too large to square. No option inside its bounds reaches
this with Table I's coefficients, but a design file with other coefficients can.

## How SNDR is measured

secgm/spectrum.tcl measures every bitstream the same way:

- N must be a power of two, and the band edge N/(2 OSR) must be a whole bin.
- The tone must sit on an odd whole bin K. A whole number of cycles makes it coherent, and an
  odd count shares no factor with N, so no sample repeats.
- K must be at least 3, so that the tone's bins K-1 to K+1 clear the DC bins 0 and 1. Its
  third harmonic 3K must lie inside the band. With `-bin` left out, secgm takes the
  highest odd bin that meets this, which is 5 for N 4096 and 85 for N 65536 at OSR 128.
- The record is multiplied by a periodic Hann window, w[i] = 0.5 - 0.5 cos(2 pi i / N).
  A coherent tone then falls in exactly three bins. The FFT is tcllib's math::fourier::dft.
- Signal is the power of bins K-1 to K+1. Noise and distortion are all other bins from 2 to
  N/(2 OSR) inclusive. Bins 0 and 1 hold DC and its window leakage and are not counted.
  SNR also leaves out bins 2K-1 to 2K+1 and 3K-1 to 3K+1.
- dBFS is relative to the three-bin power of a full-scale sine, 3 N^2 / 32.
- Rounding in the FFT leaves about -320 dB of the record's whole power in every bin. A
  signal, or a noise less harmonics, below -250 dB of the record's power therefore counts
  as none, and SNDR and SNR are undefined. A record of all +1 bits, all -1 bits, or bits
  that alternate is refused this way, never given a figure.

The peak search returns the greatest SNDR of a sweep and its amplitude, in whatever order
the sweep is given. The dynamic range is the input range from full scale down to where
SNDR crosses 0 dB. secgm takes the crossing above the highest-amplitude point at or below
0 dB and interpolates linearly to the next point up. A dip below 0 dB at a higher
amplitude therefore shortens the range, and a lucky point at a lower amplitude cannot
lengthen it.

Each of these is an error that names its cause, never a figure:

| input | error |
|---|---|
| missing bitstream file | no bitstream file PATH |
| a line other than +1, 1 or -1 | PATH line L: 'TEXT' is not +1 or -1 |
| a file with no bits | PATH holds no bits |
| a header whose N and SETTLE differ from the bits held | PATH holds B bits, but its header's n and settle give C |
| N not a power of two | N 'N' is not a power of two of 16 or more |
| tone at a fractional bin | tone bin K is not coherent |
| even tone bin | tone bin K is even |
| tone on the DC bins, or third harmonic outside the band | tone bin K: its bins ... must clear the DC bins ... |
| no signal, or no noise, in the band | SNDR or SNR is undefined |
| a sweep that never falls to 0 dB | SNDR never falls to 0 dB in the sweep (`sweep` notes it and exits 0) |
| a sweep still at or below 0 dB at its top | SNDR is at or below 0 dB at the sweep's highest amplitude (`sweep` notes it and exits 0) |

## SNDR at -6 dBFS

Every figure in this section and the next comes from `make loop` on commit 82e0de2,
2026-12-23. The table is printed by design/loop_table.tcl, which runs
`bin/secgm loop -amp -6 -n N -fs FS -g G` for each row with SETTLE 1024.

| fs | band | g | N | tone bin, Hz | SNDR dB | SNR dB | x1 peak FS | x2 peak FS | loop s | FFT s |
|---|---|---|---|---|---|---|---|---|---|---|
| 256 kHz | 1000 Hz | 0.0002 | 4096 | 5, 312.5 | 80.2 | 88.4 | 1.40 | 2.33 | 0.01 | 0.07 |
| 256 kHz | 1000 Hz | 0.0002 | 65536 | 85, 332.031 | 83.3 | 87.2 | 1.43 | 2.36 | 0.17 | 2.21 |
| 256 kHz | 1000 Hz | 0 | 4096 | 5, 312.5 | 78.8 | 90.4 | 1.38 | 2.36 | 0.01 | 0.07 |
| 256 kHz | 1000 Hz | 0 | 65536 | 85, 332.031 | 79.8 | 82.4 | 1.40 | 2.39 | 0.18 | 1.92 |
| 12.8 kHz | 50 Hz | 0.0002 | 4096 | 5, 15.625 | 80.2 | 88.4 | 1.40 | 2.33 | 0.02 | 0.12 |
| 12.8 kHz | 50 Hz | 0.0002 | 65536 | 85, 16.6016 | 83.3 | 87.2 | 1.43 | 2.36 | 0.24 | 2.63 |
| 12.8 kHz | 50 Hz | 0 | 4096 | 5, 15.625 | 78.8 | 90.4 | 1.38 | 2.36 | 0.02 | 0.12 |
| 12.8 kHz | 50 Hz | 0 | 65536 | 85, 16.6016 | 79.8 | 82.4 | 1.40 | 2.39 | 0.13 | 1.62 |

Notes on the table:

- The 50 Hz rows equal the 1 kHz rows. The loop is a discrete-time model, and OSR, N and
  the tone bin are the same, so only the frequencies scale. What differs between the two
  clocks in the circuit (flicker noise, junction leakage, droop of the integrators) is
  outside this model.
- At N 4096 the band holds only 15 bins, 11 of them noise. The figure then depends on
  where a few shaped-noise bins fall, and the SNR is higher than at N 65536. Take the
  N 65536 rows as the loop's ideal figure and the N 4096 rows as the spread that a
  4096-cycle record of the mod bench should expect.
- g puts a notch in the noise near sqrt(g) fs / (2 pi) = 576 Hz (see the spectrum below).
  At N 65536 it gains 3.5 dB of SNDR and 4.8 dB of SNR. The circuit draws g = 0, so its
  ideal ceiling at -6 dBFS is 79.8 dB, 19.8 dB above the specification's 60 dB row and
  9.8 dB above its 70 dB stretch row.
- The 65536-cycle loop and its FFT take 2.4 s on one core: `taskset -c 0 bin/secgm loop
  -n 65536` printed loop_s 0.22 and fft_s 2.20 (2.6 s of wall time, 2026-12-23).

## SNDR against amplitude

`bin/secgm sweep -n 65536 -from -120 -to 0 -step 2`, with g as written and with g = 0:

| g | peak SNDR | at | dynamic range |
|---|---|---|---|
| 0.0002 | 83.3 dB | -6 dBFS | 80.3 dB |
| 0 | 79.8 dB | -6 dBFS | 87.5 dB |

![SNDR against amplitude](plots/loop_sweep.png)

Above -6 dBFS the SNDR falls, to 72.6 dB (g = 0) at -2 dBFS. At 0 dBFS the loop overloads,
x2 reaches 63 to 72 full scales, and SNDR drops to 43 to 48 dB. The largest usable input
is therefore between -2 and 0 dBFS.

The in-band noise of this noiseless loop is not the same at every amplitude, because a
single-bit quantizer is not linear. With g as written, SNDR less the amplitude is 80.5 to
82.2 dB from -80 to -60 dBFS and 86.5 to 90.0 dB from -20 to -6 dBFS. SNDR therefore crosses
0 dB at about -80 dBFS with g and at about -88 dBFS with g = 0, and the dynamic range is
smaller than the peak SNDR with g. In the circuit, thermal noise of the OTAs and kT/C
noise add to the loop's own, so the chip's dynamic range is set by its noise, not by
these figures.

![Spectrum at -6 dBFS](plots/loop_psd.png)

The spectrum is `bin/secgm loop -n 65536 -psd FILE` with g as written and with g = 0
(tone bin 85, 332 Hz). Both plots are written by `make loop-plots` from the files of
`make loop`.

## Beside the paper's 92 dB

The bulk-driven CIFF paper gives an SNR of 92 dB for its modelled loop, and 90 dB without
the zero optimisation that g provides (Section 2). Its abstract gives the 92 dB with ideal
integrators, OSR 128 and a 50 Hz band. This model gives an SNR of
87.2 dB and an SNDR of 83.3 dB at -6 dBFS, N 65536, with Table I's coefficients, and
82.4 dB of SNR with g = 0. The comparison is not gated.

The gap of 4.8 dB in SNR, and of 8.7 dB between the paper's SNR and this SNDR, has these
parts:

- The paper quotes SNR, which leaves the harmonics out. Here the second and third
  harmonics of the single-bit loop hold 1.45 times the rest of the in-band noise at
  -6 dBFS (SNR 87.2 dB against SNDR 83.3 dB), so 3.9 dB of the 8.7 dB is distortion.
- The paper does not state the amplitude, record length or window behind its 92 dB. The
  SNDR sweep above peaks at -6 dBFS. SNR was not swept.
- The paper's Section 2 calls its modelled loop tri-level, while its abstract, its
  conclusion and this block are single bit. A tri-level quantizer halves the step, and the
  plan keeps it for the next release. This model does not check how much of the gap that
  explains.
- The paper credits g with 2 dB. Here g is worth 4.8 dB of SNR at -6 dBFS.

For the design, the 60 dB row and the 70 dB stretch row have 19.8 and 9.8 dB of room
above the drawn loop's ideal SNDR (g = 0). That room is what the noise budget of the OTAs,
the kT/C noise and the junction charge of the bulk-driven inputs may take.

## Swings and integrator gains

The states are in full-scale units, and the circuit's integrator outputs are
k1 x1 FS and k1 k2 x2 FS about VCM. The peaks from the runs above:

| case | x1 peak FS | x2 peak FS |
|---|---|---|
| -6 dBFS, g as written, N 65536 | 1.43 | 2.36 |
| -6 dBFS, g = 0, N 65536 | 1.40 | 2.39 |
| every amplitude up to -2 dBFS, g as written | 1.50 (at -112 dBFS) | 2.87 (at -2 dBFS) |
| every amplitude up to -2 dBFS, g = 0 | 1.49 (at -22 dBFS) | 2.88 (at -2 dBFS) |

The OTA output range is set at +-0.3 V about VCM, 0.3 to 0.9 V. At VDD 1.14 V (ss) this
leaves at least 0.24 V across each output-stage device of a two-stage OTA, so its second stage stays
in saturation and keeps its gain. The sizing of each OTA must hold this range at every
corner.

The gains follow from the largest peaks up to -2 dBFS, 1.50 and 2.88 FS:

- k1 <= 0.3 / (1.50 x 0.3) = 0.67. With k1 = 0.5, x1 peaks at 0.225 V, 75 % of the range.
- k2 <= 0.3 / (0.5 x 2.88 x 0.3) = 0.69. With k2 = 0.5, x2 peaks at 0.216 V, 72 % of the range.
- At -6 dBFS the same gains give 0.214 V and 0.177 V (`bin/secgm loop -n 65536`, which
  also prints k1_max 0.70 and k2_max 0.85 for that run).

The margin is kept because the static junction charge of the bulk-driven inputs adds to
the x2 swing (design review R14), and because the loop overloads near 0 dBFS. k1 = 0.5 is
Cs1 0.5 pF with Cf1 1 pF, as in the ota1_int bench, and k2 = 0.5 is Cs2 0.25 pF with
Cf2 0.5 pF. The adder weights become a1/k1 = 1.54, a2/(k1 k2) = 0.88 and b3 = 1. Only
their ratios matter to a single-bit quantizer.

One cycle of loop delay takes x1 to 3.7 FS, x2 to 12.0 FS and the SNDR to 69.1 dB
(`bin/secgm loop -n 65536 -g 0 -delay 1`, -6 dBFS, 2026-12-23). These gains would then clip
both integrators.

## Tests

`make test` holds these checks:

| test file | what it checks |
|---|---|
| tests/loop.test | four loop steps against a hand calculation, with and without the delay; y = 0 decides +1; b2; a DC input's bit mean; swings and gains against hand values; design review R6 (swings of the phase-table loop and of the delayed one); bad coefficients (nan and inf among them), a loop that overflows, and each design input just past its rule |
| tests/secgm.test | the command line: each refusal of "What the commands refuse" and its one-line message, the overload note with exit 0, a sweep that ends on `-to`, a fine step's decimals and the sweep without a dynamic range, g and the amplitude just inside and just past their bounds |
| tests/check.test | the value checks behind every option: each bound just inside and just past, nan, inf, hex, padded and octal-looking text, repeats in a list |
| tests/spectrum.test | SNDR and SNR of known tones (DC and an out-of-band tone left out, band-edge bins counted) and SNDR of seeded white noise of known mean square, each within 0.1 dB of the hand value; two planted bugs (noise power doubled, signal and noise swapped) applied to a copy, each moving all three hand figures past 0.1 dB; a factor of 2 in noise power moving SNDR by 3.01 dB; the peak search in ascending, descending and shuffled order with the peak in the middle and at either end; the dynamic range against a hand-calculated crossing in both orders; each error of the table above; the undefined-SNDR floor with a tone and a noise each twice above and twice below it; all +1, all -1 and alternating bits; a header whose N differs from the bits; the command line |
| tests/xcheck.test | tests/xcheck_fft.py, numpy's SNDR of the same files, within 1 dB of the Tcl SNDR on four bitstreams (-46 dBFS near 40 dB, -6 dBFS at N 16384 and at N 4096 with g = 0, and 0 dBFS overloaded); its own errors for a missing, garbled, short or unfit file |

The numpy check computes SNDR by the same definition with numpy's FFT and its own reader,
so it catches an error in the Tcl FFT, window or bin handling, not in the definition.
On the four bitstreams of tests/xcheck.test it agrees with the Tcl SNDR to 0.001 dB.
