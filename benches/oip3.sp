dufband-mixer output intercept

.param range_hi={rf_ghz > 33 ? 1 : 0}
.include spice/coils.spice
.include spice/dufband_core.spice
.include spice/dufband_mixer.spice
.include benches/reference.spice
.include benches/fixture.spice
.include benches/trim.spice

* integrate with the trapezoidal rule in the netlist
* An option set in .control is dropped by the trim's reset. Gear at this step
* read the two sides 1.5 dB high and 0.9 dB low after 15 ns, where the
* trapezoidal rule reads both within 0.01 dB of half the step
* (doc/records/step_study.txt).
.options method=trap reltol=1e-4

* scale the step to the RF period and end on one 10 ns window
* The tones sit on a 100 MHz grid, and the products 64 dB under them still
* catch the loops' settling after the LO starts: a window from 20 ns read each
* side 0.3 dB off one from 35 ns, and one from 25 ns reads within 0.05 dB.
.param step_phase=0.13 settle_ns=25
.csparam tran_step={step_phase/(6.2831853*rf_ghz*1e9)}
.csparam tran_stop={(settle_ns+10)*1e-9}

* convert two tones 100 MHz apart, each at rf_dbm available (-30 dBm)
* They are set in the netlist, so that a run's --at can turn them off. The
* trim's AC runs and operating points do not see a sine's amplitude.
.param rf_on=1 rf2_on=1 rf2_offset=0.1
.control
reset
tran $&tran_step $&tran_stop 0 $&tran_step
wrdata oip3.txt v(if_out)
.endc
.end
