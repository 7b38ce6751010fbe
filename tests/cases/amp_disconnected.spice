* Test model (tests/cases, written for the bench tests): an amplifier whose inputs reach
* nothing, standing in for sgm_ota1 with the same ports (as in the fault
* bulks_to_nwell_rail_gbw, where the input wells sit on VDD). OUT sits at 0.3 V whatever the
* inputs do, so the benches' servo cannot hold it at VCM: the benches must print the figures
* of a dead amplifier, not void the run. TAIL held at 0.85 V.
.subckt sgm_ota1 INP INN OUT IBIAS VDD VSS
vtail TAIL 0 0.85
rinp INP 0 1e9
rinn INN 0 1e9
vib IBIAS 0 0.5
rdd VDD 0 1e6
rout OUT vo 1e3
vo vo 0 0.3
.ends
