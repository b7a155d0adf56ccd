* Mixer testbench fixture
*
* The whole macro with its ports driven and loaded as a receiver would. A deck
* that includes it sets rf_ghz and range_hi, includes benches/reference.spice,
* and may alter the parameters below.

.param rf_code=8 if_code=8 rf_ac=0 rf_on=0 rf2_on=0 rf2_offset=0.1 lo_on=1 inj=0 rinj=100k
.param en0=1 en1=1 en_delay=1n rf_dbm=-30 lo_vpk=0.447 if_shift=0 rf_shift=0
.param vs_side={sqrt(8*100*1e-3*pwr(10,rf_dbm/10))/2}
.csparam rf_hz={rf_ghz*1e9}
.csparam vs_peak={2*vs_side}
.csparam rsec_half={rf_rsec}
.csparam rpri_half={rf_rpri}
.csparam rif_half={if_r}
.csparam vdd_bench={vdd}
.csparam range_hi_bench={range_hi}

* supply the macro
vsupply vdd 0 {vdd}

* sense the reference current from benches/reference.spice
* The pin carries its route's capacitance. Without it the bench mirror's
* cascode output is a bare high-impedance node, and the integration rang
* from step to step on the iref meter by 1.4 %.
viref iref_bench iref 0
cpin_iref iref 0 100f

* drive the digital pins through 1 kohm with 50 ps edges
ven en_drive 0 pulse({en0*vdd} {en1*vdd} {en_delay} 50p 50p 1 2)
ren en_drive en 1k
vrange range_drive 0 {range_hi*vdd}
rrange range_drive range 1k
vrf0 rf0_drive 0 {vdd*(floor(rf_code/1)-2*floor(rf_code/2))}
vrf1 rf1_drive 0 {vdd*(floor(rf_code/2)-2*floor(rf_code/4))}
vrf2 rf2_drive 0 {vdd*(floor(rf_code/4)-2*floor(rf_code/8))}
vrf3 rf3_drive 0 {vdd*floor(rf_code/8)}
rrf0 rf0_drive rf_code0 1k
rrf1 rf1_drive rf_code1 1k
rrf2 rf2_drive rf_code2 1k
rrf3 rf3_drive rf_code3 1k
vif0 if0_drive 0 {vdd*(floor(if_code/1)-2*floor(if_code/2))}
vif1 if1_drive 0 {vdd*(floor(if_code/2)-2*floor(if_code/4))}
vif2 if2_drive 0 {vdd*(floor(if_code/4)-2*floor(if_code/8))}
vif3 if3_drive 0 {vdd*floor(if_code/8)}
rif0 if0_drive if_code0 1k
rif1 if1_drive if_code1 1k
rif2 if2_drive if_code2 1k
rif3 if3_drive if_code3 1k

* drive RF from 100 ohm differential, with an optional second tone
* rf_shift moves the main tone alone, after the trim, to an image frequency.
vrf_p rf_tone_p 0 dc 0 ac {rf_ac} sin(0 {vs_side*rf_on} {(rf_ghz+rf_shift)*1e9})
vrf_n rf_tone_n 0 dc 0 ac {-rf_ac} sin(0 {-vs_side*rf_on} {(rf_ghz+rf_shift)*1e9})
vrf2_p rf_src_p rf_tone_p sin(0 {vs_side*rf2_on} {(rf_ghz+rf2_offset)*1e9})
vrf2_n rf_src_n rf_tone_n sin(0 {-vs_side*rf2_on} {(rf_ghz+rf2_offset)*1e9})
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50

* drive LO from 50 ohm a side, 8 GHz below RF unless if_shift moves it
vlo_p lo_src_p 0 dc 0 sin(0 {lo_vpk*lo_on} {(rf_ghz-8+if_shift)*1e9})
vlo_n lo_src_n 0 dc 0 sin(0 {-lo_vpk*lo_on} {(rf_ghz-8+if_shift)*1e9})
rlo_p lo_src_p lo_p 50
rlo_n lo_src_n lo_n 50

* load the IF port
rload if_out 0 50

* inject IF current into the quad's coil for the trim only
* The quad at rest cancels any drive from the RF or LO port at its IF, so the
* IF code is chosen from this injection, which is opened before a transient.
vinj_p inj_p 0 dc 0 ac {inj}
vinj_n inj_n 0 dc 0 ac {-inj}
rinj_p inj_p xdut.if_pri_p {rinj}
rinj_n inj_n xdut.if_pri_n {rinj}

* start the bias reference near its gate voltage
* Without it the operating point at ff and 85 C failed to converge for one RF
* code, although the codes differ only in switch gates.
.nodeset v(xdut.xcore.xbias.reference)=0.5

xdut vdd 0 rf_p rf_n lo_p lo_n if_out iref en range
+ rf_code0 rf_code1 rf_code2 rf_code3 if_code0 if_code1 if_code2 if_code3 dufband_mixer
