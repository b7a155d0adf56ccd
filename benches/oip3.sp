dufband-mixer output intercept

.param range_hi={rf_ghz > 33 ? 1 : 0}
.include spice/coils.spice
.include spice/dufband_core.spice
.include spice/dufband_mixer.spice
.include benches/reference.spice
.include benches/fixture.spice
.include benches/trim.spice

* integrate with gear in the netlist
* An option set in .control is dropped by the trim's reset.
.options method=gear reltol=1e-4

* scale the step to the RF period and end on one 10 ns window
* The tones sit on a 100 MHz grid. Before the window the run settles for
* settle_ns after the LO starts, as in benches/gain.sp.
.param step_phase=0.13 settle_ns=3
.csparam tran_step={step_phase/(6.2831853*rf_ghz*1e9)}
.csparam tran_stop={(settle_ns+10)*1e-9}

* convert two tones 100 MHz apart, each at -30 dBm available
.control
alterparam rf_on=1
alterparam rf2_on=1
alterparam rf2_offset=0.1
reset
tran $&tran_step $&tran_stop 0 $&tran_step
wrdata oip3.txt v(if_out)
.endc
.end
