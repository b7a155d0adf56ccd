dufband-mixer wake-up

.param rf_ghz=28 range_hi=0
.include spice/coils.spice
.include spice/dufband_core.spice
.include spice/dufband_mixer.spice
.include benches/reference.spice
.include benches/fixture.spice
.include benches/trim.spice

* integrate with gear in the netlist
* An option set in .control did not hold through reset here: the iref meter
* rang from step to step by up to 9 % at ff, as trapezoidal integration does.
.options method=gear reltol=1e-4

* take a step that resolves the wake time
* doc/records/step_study.txt sets it against a run at a quarter of the step.
.param step_ns=0.2
.csparam wake_step={step_ns*1e-9}

* step en with LO and RF off, then record every bias current
.control
alterparam en0=0
alterparam en1=1
alterparam en_delay=20n
alterparam lo_on=0
reset
tran $&wake_step 320n 0 $&wake_step
let i_gm = (2*v(vdd)-v(xdut.xrfcoil.pri_p_r)-v(xdut.xrfcoil.pri_n_r))/rpri_half
let i_tail = (v(xdut.xrfcoil.sec_p_r)+v(xdut.xrfcoil.sec_n_r)-2*v(xdut.rf_tail))/rsec_half
let i_quad = (2*v(vdd)-v(xdut.xifcoil.pri_p_r)-v(xdut.xifcoil.pri_n_r))/rif_half
let i_supply = -i(vsupply)
let i_iref = i(viref)
wrdata wake.txt i_gm i_tail i_quad i_supply i_iref
.endc
.end
