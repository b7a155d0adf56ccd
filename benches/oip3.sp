dufband-mixer output intercept

.param range_hi={rf_ghz > 33 ? 1 : 0}
.include spice/coils.spice
.include spice/dufband_core.spice
.include spice/dufband_mixer.spice
.include benches/reference.spice
.include benches/fixture.spice
.include benches/trim.spice

* convert two tones 100 MHz apart, each at -30 dBm available
.control
option method=gear reltol=1e-4
alterparam rf_on=1
alterparam rf2_on=1
alterparam rf2_offset=0.1
reset
tran 0.5p 13n 0 0.5p
wrdata oip3.txt v(if_out)
.endc
.end
