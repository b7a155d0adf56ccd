dufband-mixer IF bandwidth

.param rf_ghz=26 range_hi=0
.include spice/coils.spice
.include spice/dufband_core.spice
.include spice/dufband_mixer.spice
.include benches/reference.spice
.include benches/fixture.spice
.include benches/trim.spice

* The trim leaves the IF injection's sweep of the chosen codes in if_trim.txt.
* RF stays at 26 GHz, so no RF coil slope enters the IF shape.
.control
echo "ifbw: shape taken from the trim's IF injection at rf_ghz = 26"
.endc
.end
