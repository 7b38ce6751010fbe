Design review
=============

This table keeps the result of the design review of the secgm plan. Each row is one
finding, with the failing case that showed it, its severity, the fix that was taken into
the plan (or the reason for none), and the test or run that covers it. Where that test or
run is not built yet, the row names its open item in ``signoff/pending``, which CI prints.

R1 to R11 come from the first review of the plan. S1 and S2 are cases 1 and 2 of the
second review, which were simulated with ``make gmid`` on the first cut of sgm_ota1.
R12 to R16 come from the review of the equation layer and sizing plan, R17 to R20 from
the review of the modulator step's plan (levels, references and phases), R21 to R27
from the review of the 0.45 V full scale and the bench plan, and R28 to R33 from the
review of the VCMI driver and the junction charge in the loop. The details and
measured figures are given in "sgm_ota1: the first cut", "sgm_ota1: sizing, analysis and
sign-off" and in the pending reasons.

Severity is high where the failing case breaks a row of the specification, a budget or
the catch of a fault, and medium where it costs time or robustness but no row.

.. list-table::
   :header-rows: 1
   :widths: 5 34 7 27 27

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Transmission gate lvt+p 10/0.15 um at ss, -20 C, 1.14 V is 0.79 MOhm at 0.6 V and
       2.4 MOhm at 0.65 V, where 0.5 pF in 1.8 us needs 200 kOhm or less. A bootstrapped
       gate puts 2.0 V from gate to bulk at ff, 1.26 V.
     - high
     - Switches are sized by secgm at ss_cold at the node's worst voltage. A boost is
       allowed only from a rail of 1.8 V or less at ff_cold, and no bootstrap is used. The
       characterisation tables reach VDS 10 mV and VSB 1.26 V, so ``bin/secgm lookup``
       gives Ron at every corner.
     - ``tests/char.test``: the grid's span, and Ron of nfet_01v8_lvt at VDS 10 mV against
       an operating-point deck within 1 %. Not built yet: switch Ron bench, Ron rows of
       ``make check-prediction``, overstress bench at ff_cold (``secgm:switches``,
       ``secgm:bench:switch_ron``, ``secgm:bench:overstress``).
   * - R2
     - With k1 near 0.8 the bench's feedback factor is near 0.5, but in phi1 OTA1 sees 0.85
       to 0.9 and the Cs2 and adder load. A Miller OTA with 60 deg at 0.5 has about 45 deg
       there.
     - high
     - The integrator bench runs both phase configurations, and ``pm_deg`` is the lesser.
     - ``benches/ota1_int.sp`` under the rows ota1_pm and ota1_pm_mc at every corner and
       sample; ``tests/benches.test``. OTA2 is not built yet (``secgm:sgm_ota2``).
   * - R3
     - The bulk-driven pair's source moves about 0.2 V over corners. A fixed VCMI gives
       0.42 V of forward bias cold or 0.15 V hot, and the tail gets 90 mV at ss_cold.
     - high
     - VCMI is made on chip by the replica sgm_vcmi: a level device with its gate at VSS,
       as the pairs' gates are, at a far lower current density, whose source is VCMI and
       whose well sits on the source of a copy of the input device. Its VCMI tracks the
       pairs' source over process, supply and temperature and gives them 0.138 to 0.149 V
       of forward bias at every corner. ``bin/secgm size vcmi`` sizes it from the tables
       for at least 0.14 V at every corner, and both OTAs are sized with VCMI from it.
       Every OTA bench takes VCMI from an sgm_vcmi instance, and its servo holds the
       output at VCM. The characterisation tables cover every process and temperature of
       the specification's corners, with VSB down to 0.4 V of forward bias.
     - ``vbs_fwd_v`` and ``vbs_fwd_min_v`` of ``benches/ota1_ac.sp`` and
       ``benches/ota2_ac.sp`` under the project's rows ota1_vbs_fwd_max, ota1_vbs_fwd_min,
       ota2_vbs_fwd_max and ota2_vbs_fwd_min at every corner and sample; ``benches/vcmi.sp``
       under vcmi_fwd_min and vcmi_fwd_max at every corner at 1.14 and 1.26 V, and their
       _mc rows over 30 mismatch samples at both supplies; the corner crossings of
       ``design/crossings.toml`` (run once outside CI, "sgm_ota2 and sgm_vcmi");
       ``tests/char.test`` (the processes and temperatures taken from the specification);
       ``make check-prediction`` (the replica's VCMI, forward bias and every device's gm and
       gmb, and each pair's source solved from the tables with its bulk at the replica's
       VCMI, against ngspice at every corner); ``tests/vcmi.test``.
   * - R4
     - A 108-device transistor proxy takes 0.1 s a cycle, so 8448 cycles take 14 to 17 min a
       run and 15 runs overrun 120 min on 2 cores. Saving every vector takes about 2.8 GB a
       run.
     - high
     - The record is 64 + 4096 cycles, only the needed vectors are saved, and CI is timed on
       2 cores.
     - Not built yet: timing of the mod bench (``secgm:bench:mod``). The resized sgm_ota1
       has 162 extracted devices (145 fingers, 16 dummies, the MIM); wider fingers wait for
       tables at a wider bin (``secgm:ota-sizing``). CI time on 2 cores is given with every
       landing.
   * - R5
     - A fault runs the SNDR row alone, so a separate noise bench's result is missing there,
       and a tt noise figure is wrong at ss_hot.
     - high
     - The mod deck runs ``.noise`` on an extracted OTA1 at its own corner, integrates 1 Hz
       to 1 kHz and adds kT/C at the corner's temperature.
     - Not built yet: one point against a hand calculation (``secgm:bench:ota_noise``,
       ``secgm:bench:mod``).
   * - R6
     - One reading of the adder, comparator and DAC timing adds a cycle of loop delay. Then
       x1 peaks at 3.56 instead of 1.34 full scales and the ideal SNDR falls from 85 to
       76 dB.
     - high
     - A phase table fixes the timing, and the behavioural loop and the XSPICE netlist follow
       it.
     - The behavioural loop (secgm/loop.tcl) follows the phase table. ``review-r6-swings``
       in ``tests/loop.test`` holds x1 under 1.5 and x2 under 2.6 full scales at -6 dBFS,
       and shows that one cycle of delay (``-delay 1``) takes them above 3 and 10 and costs
       over 5 dB of SNDR; ``loop-hand-steps`` checks four steps against a hand calculation.
       The XSPICE netlist and twin bench are not built yet (``secgm:bench:twin``).
   * - R7
     - A layout fault fails LVS, so only labels of the top cell can be probed. A missing
       vector voids the run, and a void is no catch.
     - high
     - Every probed net is labelled on metal in its cell's top level, and the measures print
       a number when a curve never crosses.
     - The fault bulks_to_nwell_rail_gbw, whose LVS fails, is caught by spec:ota1_ugf in
       ``signoff run``, probing the labelled TAIL net. Other faults: ``secgm:fault:*``.
   * - R8
     - If the Verilator library is missing, d_cosim fails to load and every mod run is
       voided.
     - medium
     - The sinc2 decimator is kept out of every signed-off bench and tested in ``make test``.
     - Not built yet (``secgm:sinc2``).
   * - R9
     - A phase past -180 deg reads +160 deg, a gain peak crosses 0 dB twice, and a dead OTA
       gives no figure.
     - high
     - ``benches/bode.tcl`` unwraps the phase, takes the last crossing for ugf and the least
       margin for pm, prints the crossing count, and prints ugf 0 and pm -180 when there is
       no crossing.
     - ``tests/bode.test``; ``tests/benches.test`` on the stable, unstable, dead and
       disconnected cases.
   * - R10
     - A tail_quarter patch that divides the finger width by 4 (1.6 um to 0.4 um) leaves a
       size with no model, so the run crashes. A crash is no catch.
     - medium
     - The tail is drawn in fingers of 4 um, a multiple of 4 of them (the sizer's step; 12
       now), and the patch cuts the finger count in schematic and layout (12 to 3). The characterisation tables keep one finger width per device
       type, named in each table's header, so the sizer changes finger counts only.
     - The fault tail_quarter, caught by spec:ota1_ugf in ``signoff run``;
       ``tests/char.test``, where a characterisation run at the 0.3 um pfet_01v8 finger
       fails and writes no table.
   * - R11
     - One transistor bitstream takes minutes, so a transistor cross-check does not fit the
       budget of ``make test``.
     - medium
     - ``make test`` holds no transistor transient. The numpy cross-check of the transistor
       bitstream runs in ``.ci/run`` after ``signoff run``.
     - ``make test`` time in every CI run. The numpy cross-check (tests/xcheck_fft.py) runs
       on behavioural bitstreams in ``tests/xcheck.test``; its run on the transistor
       bitstream waits for the mod bench (``secgm:bench:mod``).
   * - S1
     - A -0.45 V DAC step in 2 ns drives OTA1's input well from 0.20 V to 0.44 V of forward
       bias at every corner, and no bench sees it.
     - high
     - The peak, not only the static forward bias, must stay at 0.3 V or less, by VCMI,
       capacitor sizing and the DAC edge (0.25 V with a 200 ns edge).
     - ``design/ota1_kick.sp`` by ``make gmid`` (the design's 0.675 V step), and in
       ``bin/secgm size ota1``, which holds its peak for the design's 100 ns DAC edge under
       0.3 V at every corner (0.289 V at tt). Not built yet: peak in the mod bench and in
       the replica's window (``secgm:bench:mod``, ``secgm:sgm_vcmi``).
   * - S2
     - The SNDR noise term leaves out OTA1's white noise that sampling folds into the band,
       37 uV at tt, 32 times the white in-band power.
     - high
     - White noise is integrated over the closed-loop noise bandwidth and divided by OSR,
       then in-band flicker and kT/C are added.
     - ``design/ota1_noise.sp`` by ``make gmid`` and ``make noise-extracted``; the sizer and
       the analysis fold the white floor over the phi2 loop. Not built yet: the sampled
       transient that settles the folding (``secgm:bench:ota_noise``,
       ``secgm:bench:mod``, ``secgm:ota1-noise``).
   * - R12
     - Noise room was quoted without its margin. 0.106 V x 10^(-66/20) is 53 uV, not
       106 uV, and the first cut's 84 uV then gives 60.0 dB, so the row fails by
       construction.
     - high
     - Room is taken at the target plus margin, less a stated quantization and distortion
       share, at each corner's temperature.
     - ``room-r12`` in ``tests/eqn.test``: 0.3 V full scale at -6 dBFS, 60 dB plus 6 dB,
       gives 53.3 uV, and ``room-share``, ``room-limit`` and ``room-ota`` take the ideal
       loop's share and kT/C at the corner's temperature. ``bin/secgm analyse ota1`` prints
       the room beside the predicted noise at every corner (36.5 uV at tt for the design's
       72 dB goal at 0.45 V of full scale, 47.7 uV at the 70 dB corners), and
       ``bin/secgm size ota1`` sizes OTA1 against it: "SNDR allowed by noise" at every
       corner, 72.05 dB at tt and 71.54 dB at ff_hot for the chosen cell ("sgm_ota1:
       sizing, analysis and sign-off").
   * - R13
     - A one-device ``.noise`` run misses most of the OTA's noise. On the first cut the
       mirror carries 87 % of the power, and one input device gives 26 uV against 84 uV.
     - high
     - ``.noise`` runs on the whole sized OTA, with each device's share printed.
     - ``bin/secgm analyse ota1`` and ``bin/secgm size ota1`` run ``.noise`` on the whole
       OTA; the analysis prints each device's share of the band's noise and of the white
       floor (the resized cell's mirror carries 72 % of the band's power at tt, the first
       cut's 87 %). The noise row of ``make check-prediction`` holds the predicted
       in-band noise against the same ``.noise`` folded over the ota1_int bench's phi2 loop
       at every corner, in ``.ci/run``. ``tests/ota.test`` covers the reader on good,
       garbled and incomplete ngspice output.
   * - R14
     - At ss_hot with 0.2 V static bias and a 100 ns DAC edge, the well junctions take 0.8
       to 5.4 fC of 150 fC, signal dependent. A loop model falls from 81.2 to 68.5 dB.
     - high
     - The signal-dependent junction charge is bounded over the input range. The static
       part is added to the x2 swing: ``bin/secgm size ota2`` runs the loop with OTA1's
       junction offset budget at the input and holds x2's peak inside sgm_ota2's output
       range. The sized netlists carry the pairs' diffusion areas. The plan took the
       forward bias lower when hot (about 0.1 V); sgm_vcmi gives 0.148 V hot and 0.139 V
       cold, because its level tracks the pairs' source with a nearly flat bias, and a
       bias under 0.14 V at tt leaves no room for the OTAs' offsets in the 30 mismatch
       samples of vcmi_fwd_min_mc.
     - ``junction-charge-hand``, ``junction-span`` and ``junction-bound-hand`` in
       ``tests/eqn.test`` (the signal-dependent charge over the input range and both DAC
       levels, against its bound), with ``junction-offset-hand`` (7.8 nA into 0.5 pF at
       256 kHz is 60.9 mV), ``junction-r14`` (the review's static 29.5 fC and its
       signal-dependent charges within a factor of 1.5) and the peak-bias tests. The
       peak-bias equation reads low against design/ota1_kick.sp (``kick-between-bounds`` in
       ``tests/ota.test``, ``secgm:eqn-peak-bias``), so ``bin/secgm size ota1`` takes the
       peak from design/ota1_kick.sp at each corner. design/ota1_junction.sp (``make
       gmid``) simulates the junction charge per cycle of sgm_ota1 with VCMI from
       sgm_vcmi over the input range and both DAC levels at every corner: the
       signal-dependent span of the cell resized for the mismatch margins (56 pair
       fingers a side) is 2.27 fC at ss_hot and 2.24 fC at ff_hot against the 0.0346 fC
       bound, so the bound is missed about 65 times when hot (``secgm:junction-charge``).
       The sizer bounds the static junction offset per corner (9.68 mV at ss_hot on the
       schematic), and ota1_ac prints iin_na at every corner in ``signoff run``
       (``secgm:ota1-input-current``). Not
       built yet: mod at ss_hot and ff_hot (``secgm:bench:mod``).
   * - R15
     - With gates of 0.58 um or longer, a mid-rail transmission gate is 46 to 52 MOhm at
       ss_cold. 0.5 MOhm then needs about 1 mm of width a device and 5 pF of gate on INN.
     - high
     - The layout library learns 0.15 um gates for switches, and the sizer bounds switch
       width and the capacitance it adds to INN.
     - Not built yet: switch Ron bench, LVS of the drawn switches (``secgm:switches``,
       ``secgm:bench:switch_ron``).
   * - R16
     - The 108-device proxy takes 7.1 min for 4160 cycles, over the 6 min budget, and the
       extracted sgm_ota1 alone has 72 devices. Whole-block extractions were not counted.
     - medium
     - 64 cycles of the extracted sgm_dsm are timed first and the record is set from them.
       Extractions are counted, and the SNDR faults run at tt only.
     - Not built yet: timing of the mod bench (``secgm:bench:mod``). The resized sgm_ota1
       has 162 extracted devices (145 fingers, 16 dummies, the MIM); wider fingers wait for
       tables at a wider bin (``secgm:ota-sizing``). CI time on 2 cores is given with every
       landing.
   * - R17
     - A ``.noise`` run from 1 Hz to 1 kHz sees S_w x 1 kHz, not S_w NBW/OSR. The first cut
       reads 76.5 uV against 84.4 uV, and a white-dominated OTA would read 67.6 dB where it
       gives 58.4 dB.
     - high
     - The noise term adds S_w (pi/2) beta GBW / OSR, with S_w from the same ``.noise``
       above the flicker corner and beta GBW from the phi2 loop.
     - ``inband-r17`` and ``white-hand`` in ``tests/eqn.test``; the noise row of ``make
       check-prediction``, which folds the white floor (the least density from 10 kHz to
       1 MHz, under the phi2 loop UGF) over the ota1_int bench's phi2 loop UGF at every
       corner; ``make noise-extracted``, the integrator's own noise bandwidth on the
       extracted cell (``secgm:ota1-noise``). Not built yet: ota_noise and mod benches
       (``secgm:bench:ota_noise``, ``secgm:bench:mod``).
   * - R18
     - The mod bench probes the pair's common source inside sgm_ota1. Under a layout fault
       only sgm_dsm's top labels exist, ngspice finds no such vector, and both SNDR faults
       void.
     - high
     - Every net the mod bench probes is a port of its cell, joined at sgm_dsm's top to a
       net labelled there.
     - Not built yet: ``signoff run --only faults`` on both SNDR faults
       (``secgm:bench:mod``, ``secgm:fault:bulks_to_nwell_rail_sndr``,
       ``secgm:fault:cs1_halved_sndr``).
   * - R19
     - At 0.70 to 0.88 ms per device and cycle, about 310 simulated devices take 15 to
       19 min for 4160 cycles, and 7 runs overrun the CI budget on 2 cores.
     - high
     - The record stays 64 + 4096 cycles. Wide fingers, the noise circuit after the
       transient, and a project netlist of sgm_dsm with parallel fingers as one instance
       with m = N bring the count down.
     - Not built yet: 64-cycle timing with the device count, and the merged netlist held
       against the plain extraction (``secgm:bench:mod``, ``secgm:layout:sgm_dsm``). CI time
       on 2 cores is given with every landing.
   * - R20
     - Six inverters at L 0.15 take 279 to 299 ps at ff -20 C and 247 to 252 ps at
       ff 85 C, so a clock generator that just meets its lower bounds at ff_cold is 12 to
       30 % short at ff_hot.
     - high
     - Every lower time bound holds at every corner, and ff_hot binds. ss_cold keeps the
       upper bounds.
     - Not built yet: clock generator and twin benches at every corner
       (``secgm:sgm_clkgen``, ``secgm:bench:twin``).
   * - R21
     - The lvt nfet that passes VREFN, 0.42/16 um, is 181 kOhm at ff_cold and 473 kOhm at
       ss_hot. A switch sized for an RC edge of 100 ns at ff_cold leaves Cs1's plate 2.5 to
       4.3 mV off at the end of phi2 at ss_hot, and the sizer's 100 ns ramp gives 0.34 V of
       peak forward bias at 0 dBFS.
     - high
     - Each DAC switch is sized so that the simulated peak forward bias of the drawn switch,
       for the largest step of the allowed input range, stays at or under 0.3 V at its
       fastest corner, and so that the DAC charge settles in phi2 at its slowest corner.
     - ``design/ota1_kick.sp``, which the sizer runs for the peak forward bias at the
       design's 100 ns DAC edge (``secgm:eqn-peak-bias``). Not built yet: switch_ron bench
       and the mod bench's ``vbs_fwd_peak_v`` at every corner (``secgm:switches``,
       ``secgm:bench:switch_ron``, ``secgm:bench:mod``).
   * - R22
     - The phase table reset node s to VCM and the levels table to VSR. With VSR at 0.88 V
       and s reset to 0.6 V, s - VSR stays between -0.43 and -0.13 V, D is 0 in every cycle
       and x1 runs to a rail.
     - high
     - In phi2 the adder's bottom plates go to VCM and node s to VSR. An on-chip VSR gets a
       settling check like VCMI's.
     - Not built yet: comparator bench and the first mod runs (``secgm:sgm_comp``,
       ``secgm:bench:mod``).
   * - R23
     - Run open loop, the settle and noise_fold benches count the input junction current and
       the finite-gain error as settling or noise. The extracted OTA1 at ss_hot draws
       2.55 nA into INN, 4.3 mV over a phase against a 37.5 uV budget, and 1/(A beta) is ten
       times that budget.
     - high
     - settle measures against the circuit's own settled value with a no-step twin run
       subtracted. noise_fold holds x1 near VCM by the comparator and DAC of the
       architecture netlist, or by a bench servo with its corner under 10 Hz.
     - Not built yet: settle and noise_fold benches at ss_hot (``secgm:bench:settle``,
       ``secgm:bench:noise_fold``).
   * - R24
     - The single-pole noise bandwidth reads low. (pi/2) x 1.131 MHz = 1.78 MHz at tt on the
       extracted cell, against 2.36 MHz integrated to 10 MHz and 5.62 MHz to 1 GHz. At
       ss_hot the formula allows 72.0 dB where the 1 GHz reading allows 69.6 dB.
     - high
     - The noise term comes from ``.noise`` of each phase with the drawn switches,
       integrated to 10 GHz and divided by OSR, plus in-band flicker. The single-pole form
       stays the sizer's estimate.
     - ``make noise-extracted``, the integrator's noise bandwidth on the extracted cell at
       every corner (``secgm:ota1-noise``). Not built yet: ota_noise and noise_fold benches
       (``secgm:bench:ota_noise``, ``secgm:bench:noise_fold``).
   * - R25
     - The clock generator (about 60 devices), the switches (33) and the comparator (20)
       have no parallel fingers to merge, so the block holds about 150 instances, 7.4 to
       10 min a mod run, and .ci/run takes 47 to 57 min on 2 cores.
     - high
     - Each cell has an instance budget: the clock generator with its buffers at most 48
       transistors, the comparator with its latch at most 24, and one device a switch
       wherever one device passes its node. KLU is held against SPARSE on one bitstream
       before CI takes it.
     - Not built yet: the cells and the 64-cycle timing of the modulator step
       (``secgm:sgm_clkgen``, ``secgm:sgm_comp``, ``secgm:bench:mod``). CI time on 2 cores
       is given with every landing.
   * - R26
     - A replica with a separate output for the sampling plates puts VCMI's flicker in the
       band at a gain of 1. A plate output with 30 uV of flicker in 1 Hz to 1 kHz adds
       42 uV beside OTA1's 36 uV, against 36.5 uV of room at tt.
     - high
     - One node serves INP and the plates, with a decoupling MIM that settles the dip inside
       phi1 and bounds VCMI's folded white noise. A separate plate output is allowed only
       with both outputs' in-band noise in the budget.
     - Not built yet: the sgm_vcmi bench, which prints the noise of each output, and
       ota_noise with the replica in place (``secgm:sgm_vcmi``, ``secgm:bench:ota_noise``).
   * - R27
     - A proxy of the whole loop (about 115 instances) takes 0.16 to 0.2 s a cycle, so
       4160 cycles take 11 to 14 min. Seven runs in four rounds on 2 cores take 44 to
       56 min before extraction and the other benches.
     - high
     - CI judges the short form, 64 + 2048 cycles with the tone at bin 3. ``make sndr-long``
       runs 64 + 16384 cycles at every corner outside CI for the datasheet, and the
       modulator step gives the loop's SNDR spread at each length.
     - Not built yet: the mod bench, its timing and ``make sndr-long``
       (``secgm:bench:mod``, ``secgm:mc``).
   * - R28
     - A decoupling MIM cannot hold the one VCMI node that serves INP and the sampling
       plates: the plates draw up to 0.41 pC every phi1, with either sign, and the replica
       recovers one way at a fixed 0.1 uA, so the drawn sgm_vcmi dips 72 to 81 mV and ends
       phi1 42,362 to 45,970 uV off against vcmi_settle's 69 uV (CI run of 3945b74,
       extracted, every corner).
     - high
     - A driver cell of the project's own transistors, whose output stage pulls both ways
       with the error, drives the one node from the replica's level, with its own current
       row beside the replica's.
     - Not built yet: the driver and its rows (``secgm:sgm_vcmbuf``); vcmi_settle stays
       open (``dsm:spec:vcmi_settle``).
   * - R29
     - The loop does not know the junction charge, and the settling-style bound of R14 says
       nothing of its cost: design/ota1_junction.sp at ss_hot spans 2.27 fC against
       0.0346 fC, and in an ideal loop at -6 dBFS its linear part alone gives 60.9 dB and
       its quadratic part alone 60.6 dB.
     - high
     - The junction table (DAC level against input, from the drawn cell at each corner)
       becomes a term of ``secgm loop``, and the DAC edge, VCMI's hot level and the kick
       divider are sized against it.
     - Not built yet: the loop's junction term and its tests (``secgm:loop-junction``,
       ``secgm:junction-charge``).
       ``design/ota1_junction.sp`` now also runs on the extracted cell (``tclsh
       design/corners.tcl -cell``), by the names of its devices on INN.
   * - R30
     - The plan's first bound for R29, 82 dB on the loop with the table, lies above the
       ideal loop itself: ``bin/secgm loop -amp -6 -g 0`` gives 79.88 dB at 65536 cycles.
     - high
     - The loss is judged, not a floor: white noise at the corner's noise room at the loop's
       input, in-band noise with the table against without it over 16 seeds and two tones,
       at most 0.5 dB.
     - Not built yet: junction_loss_db in the sizer's report (``secgm:loop-junction``).
   * - R31
     - The extracted input wells carry 4.3 times the junction charge of the sized netlist:
       in signoff's extracted sgm_ota1 the devices on INN carry 131 um2 and 970 um of TAIL
       diffusion, those on INP 36 um2 and 266 um, against 48.7 um2 and 360 um a side in
       the sized netlist; the end dummy X3 (d = g = s = TAIL, bulk INN) carries as 95.1 um2,
       ps 704 um; at ss_hot the cell draws 6.29 nA and its signal-dependent charge spans
       9.69 fC (rerun here with the deck's extracted form: 6288 pA, 9.69 fC).
     - high
     - Found: the layout draws 19.72 um2 and 145.9 um of TAIL diffusion in each of the four
       wells (17 strips, two of them the end dummies' outer strips); the rest is Magic's
       ext2spice, which gives a dummy whose drain and source are one node a terminal with
       no area of its own, and fills it with the whole node's area (95.12 um2, 703.56 um:
       the TAIL diffusion of all four wells and of XMT) on the first such device it writes
       (doc/sgm_ota1_layout.md, "The input wells' diffusion"). The pair's dummies are now
       poly on field oxide, and the sizer's junction geometry counts the drawn strips, so
       layout, extraction and sized netlist agree (34.80 um2 and 257.4 um an input in
       sgm_ota1). The true input capacitance took the extracted phase margin at ff_hot
       under 60 deg, so both OTAs now carry a nulling resistor (res_xhigh_po_0p35) in
       series with Cc and were sized again (doc/ota1-sizing.md, "The nulling resistor").
     - ``make check-wells`` (``bin/secgm wells``, ``tests/wells.test``) in CI after the
       sign-off, and ``make wells-layout`` (``layout/wells.py``) for the drawn layers; the
       extracted input current at every corner in ``secgm:ota1-input-current``.
   * - R32
     - VCMI's flicker reaches the input through the wells at the hot corners (INN's junction
       current moves 117 pA/mV at ss_hot, so g_j = 0.91; .noise of the extracted sgm_vcmi
       gives 10.3 uV from 1 Hz to 1 kHz there), and an 80 mV phi1 dip costs 5 to 7 dB in
       the loop at ss_hot through the wells. Both figures were taken on the wells of
       3945b74, whose junction area R31 found overstated.
     - high
     - vcmi_load prints g_j and VCMI's in-band noise, whose product joins the noise budget at
       every corner and bounds the driver's flicker; a dip row at or under 20 mV; the bench
       steps the 0 dBFS charge and applies the phi2 kick; the current budget counts the
       IBIAS pin and the references.
     - Not built yet: the VCMI driver and its rows (``secgm:sgm_vcmbuf``,
       ``dsm:spec:vcmi_settle``).
   * - R33
     - The mod runs and whole-block extractions do not fit the CI budget at the block's
       instance count: 140 to 150 instances make 6.9 to 9 min a short-form run, and with
       the 954 s signoff of 3945b74 .ci/run would take 56 to 67 min on 2 cores against 45
       (plan) and 60 (specification).
     - high
     - The real extracted netlist's 64-cycle time and count set the record before the mod
       rows land; the block is held to about 110 instances; at least 15 min of 2-core wall
       time comes out of the benches already in CI, each cut measured; no row, sample count
       or corner is dropped.
     - Not built yet: the modulator step's 64-cycle timing (``secgm:bench:mod``). CI time on
       2 cores is given with every landing.
