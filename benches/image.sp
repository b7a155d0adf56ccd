dufband-mixer image rejection

.include spice/coils.spice
.include spice/dufband_core.spice
.include spice/dufband_mixer.spice
.param range_hi={rf_ghz > 33 ? 1 : 0}
.include benches/reference.spice
.include benches/fixture.spice
.include benches/trim.spice

* integrate with gear in the netlist
* An option set in .control is dropped by the trim's reset.
.options method=gear reltol=1e-4

* convert the RF tone, then its image 16 GHz below, with one LO and one trim
* The image tone at RF - 16 GHz mixes with the LO at RF - 8 GHz onto the same
* 8 GHz IF, so both runs take the IF tone from the same DFT bin.
.control
alterparam rf_on=1
reset
tran 0.5p 7n 0 0.5p
let vs = 0*time+vs_peak
wrdata image_main.txt v(if_out) vs
destroy all
alterparam rf_shift=-16
reset
tran 0.5p 7n 0 0.5p
let vs = 0*time+vs_peak
wrdata image_tone.txt v(if_out) vs
.endc
.end
