# sgm_ota1: the first cut

The first cut of sgm_ota1 was sized before secgm's sizer existed, from closed-form
estimates and a gm/ID sweep at every corner (design/ota1_gmid.sp, `make gmid`), to carry
the cell through layout and sign-off: a 2 uA tail of 8 fingers, a bulk-driven pair of 12
fingers of 4/1 um a side, a mirror of 2 fingers of 2/1 um, a second stage of 3 uA, and a
Miller MIM of 11 x 11 um, 5.5 uA in all, for a full scale of 0.3 V with 0.20 V of forward
bias at every corner. In the CI run of commit 743a4ce on 2026-12-23 its extracted netlist
met every sign-off row at every corner and sample (DC gain at least 59.3 dB, UGF at least
2.41 MHz, phase margin at least 64.6 deg), in 1436 um2. It was noise-limited: `make gmid`
measured 84 uV in the band at tt against 53 uV of room at 60 dB with its 6 dB margin
(design review R12), and the mirror carried 87 % of the noise power. At 0.2 V of forward
bias its extracted inputs drew 7.8 nA at the hot corners; I/(fs Cs1) makes that about 61
mV of offset. `bin/secgm size ota1` replaced it (commit 921b87a); its netlist stays as a
test input in tests/cases, and its full report is in the project's history at commit
0765f6d. The resized cell is described in "sgm_ota1: sizing, analysis and sign-off".
