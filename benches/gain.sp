dufband-mixer conversion gain

.include spice/coils.spice
.include spice/dufband_core.spice
.include spice/dufband_mixer.spice
.param range_hi={rf_ghz > 33 ? 1 : 0}
.include benches/reference.spice
.include benches/fixture.spice
.include benches/trim.spice

* convert the RF tone at -30 dBm available against 0 dBm of LO
.control
option method=gear reltol=1e-4
reset
op
let tail_off = (v(xdut.xrfcoil.sec_p_r)+v(xdut.xrfcoil.sec_n_r)-2*v(xdut.rf_tail))/rsec_half*1e3
echo "tail_lo_off_ma = $&tail_off"
let iref_ua = abs(i(viref))*1e6
echo "iref_ua = $&iref_ua"
alterparam rf_on=1
reset
tran 0.5p 7n 0 0.5p
let isupply = -i(vsupply)
let itail = (v(xdut.xrfcoil.sec_p_r)+v(xdut.xrfcoil.sec_n_r)-2*v(xdut.rf_tail))/rsec_half
let vs = 0*time+vs_peak
let vsup = 0*time+$&vdd_bench
let vcb1 = v(xdut.if_pri_p)-v(xdut.xcore.xquad.base_p)
let vcb2 = v(xdut.if_pri_n)-v(xdut.xcore.xquad.base_n)
let vcb3 = v(xdut.if_pri_p)-v(xdut.xcore.xquad.base_n)
let vcb4 = v(xdut.if_pri_n)-v(xdut.xcore.xquad.base_p)
wrdata gain.txt v(if_out) isupply itail vs vsup vcb1 vcb2 vcb3 vcb4
.endc
.end
