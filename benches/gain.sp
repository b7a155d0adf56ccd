dufband-mixer conversion gain

.include spice/coils.spice
.include spice/dufband_core.spice
.include spice/dufband_mixer.spice
.param range_hi={rf_ghz > 33 ? 1 : 0}
.include benches/reference.spice
.include benches/fixture.spice
.include benches/trim.spice

* integrate with the trapezoidal rule in the netlist
* An option set in .control is dropped by the trim's reset. Gear damps the
* quad's LO harmonics at this step: it read the tail 4 % and the gain 0.25 dB
* low at 43.5 GHz, where the trapezoidal rule reads them within 0.15 % and
* 0.04 to 0.051 dB of runs at half the step (doc/records/step_study.txt).
.options method=trap reltol=1e-4

* scale the step to the RF period and end on a whole DFT window
* The window is at least window_ns long and holds whole periods of the
* coarsest grid that holds the RF, the LO and the IF: 1 GHz for a whole GHz,
* 0.5 GHz for a half (43.5 GHz), 0.25 GHz for a quarter (24.25 GHz). Before it
* the run settles for settle_ns after the LO starts. The tail's loop still
* crosses its final value between 3 and 5 ns, so the window spans that crossing.
.param step_phase=0.13 settle_ns=3 window_ns=2
.param grid_ghz={rf_ghz == floor(rf_ghz) ? 1 : (2*rf_ghz == floor(2*rf_ghz) ? 0.5 : 0.25)}
.param window_span_ns={ceil(window_ns*grid_ghz - 1e-9)/grid_ghz}
.csparam tran_step={step_phase/(6.2831853*rf_ghz*1e9)}
.csparam tran_stop={(settle_ns+window_span_ns)*1e-9}
.csparam window_s={window_span_ns*1e-9}

* convert the RF tone at -30 dBm available against 0 dBm of LO
* Every source is a sine from zero, so the first point is the operating
* point with the LO off.
.control
alterparam rf_on=1
reset
tran $&tran_step $&tran_stop 0 $&tran_step
let isupply = -i(vsupply)
let itail = (v(xdut.xrfcoil.sec_p_r)+v(xdut.xrfcoil.sec_n_r)-2*v(xdut.rf_tail))/rsec_half

* report the tail and the reference with the LO off
let tail_off = itail[0]*1e3
echo "tail_lo_off_ma = $&tail_off"
let iref = i(viref)
let iref_ua = abs(iref[0])*1e6
echo "iref_ua = $&iref_ua"
let vs = 0*time+vs_peak
let vsup = 0*time+$&vdd_bench
let window = 0*time+window_s
let vcb1 = v(xdut.if_pri_p)-v(xdut.xcore.xquad.base_p)
let vcb2 = v(xdut.if_pri_n)-v(xdut.xcore.xquad.base_n)
let vcb3 = v(xdut.if_pri_p)-v(xdut.xcore.xquad.base_n)
let vcb4 = v(xdut.if_pri_n)-v(xdut.xcore.xquad.base_p)
wrdata gain.txt v(if_out) isupply itail vs vsup window vcb1 vcb2 vcb3 vcb4
.endc
.end
