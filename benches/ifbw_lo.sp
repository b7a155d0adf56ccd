dufband-mixer IF bandwidth by LO steps

.param rf_ghz=26 range_hi=0 if_ghz=8
.csparam lo_shift={8-if_ghz}
.include spice/coils.spice
.include spice/dufband_core.spice
.include spice/dufband_mixer.spice
.include benches/reference.spice
.include benches/fixture.spice
.include benches/trim.spice

* integrate with gear in the netlist
* An option set in .control is dropped by the trim's reset.
.options method=gear reltol=1e-4

* convert at 26 GHz with the LO moved so that the IF lands on if_ghz
.control
alterparam rf_on=1
alterparam if_shift=$&lo_shift
reset
tran 0.5p 8n 0 0.5p
let vs = 0*time+vs_peak
wrdata ifbw_lo.txt v(if_out) vs
.endc
.end
