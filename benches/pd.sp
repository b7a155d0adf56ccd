dufband-mixer power-down current

.param rf_ghz=28 range_hi=0
.include spice/coils.spice
.include spice/dufband_core.spice
.include spice/dufband_mixer.spice
.include benches/reference.spice
.include benches/fixture.spice
.include benches/trim.spice

* integrate with gear in the netlist
* An option set in .control is dropped by the trim's reset.
.options method=gear reltol=1e-4

* hold en low with LO and RF off, and average the supply over the last 50 ns
* An operating point can land in a wrong state without a word, so the current
* is taken from the end of a transient.
.control
alterparam en0=0
alterparam en1=0
alterparam lo_on=0
reset
tran 0.1n 200n 0 0.1n
let isupply = -i(vsupply)
meas tran ipd_avg avg isupply from=150n to=200n
let ipd = abs(ipd_avg)*1e6
echo "ipd_ua = $&ipd"
.endc
.end
