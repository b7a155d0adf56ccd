* dufband core
*
* Wires the leaf cells and the synthesised control logic. The coil terminals
* are pins, because the coils stay lumped models outside the drawn core.

.subckt dufband_core vdd vss rf_p rf_n lo_p lo_n if_out iref en range
+ rf_code0 rf_code1 rf_code2 rf_code3 if_code0 if_code1 if_code2 if_code3
+ gm_emit_p gm_emit_n gm_base_p gm_base_n vb_gm
+ rf_pri_p rf_pri_n rf_sec_p rf_sec_n rf_tail
+ if_pri_p if_pri_n if_sec_p if_sec_n vcs

* decode the pins
xctrl en range rf_code0 rf_code1 rf_code2 rf_code3 if_code0 if_code1 if_code2 if_code3
+ band_low rf_sw0 rf_sw1 rf_sw2 rf_sw3 if_sw0 if_sw1 if_sw2 if_sw3 bias_en bias_en_n vdd vss
+ dufband_ctrl

* bias everything from iref
xbias vdd vss iref bias_en bias_en_n vb_gm vb_quad vg_tail vg_loop tail_sense ibuf dufband_bias

* convert RF voltage to current
xgm rf_p rf_n gm_emit_p gm_emit_n gm_base_p gm_base_n rf_pri_p rf_pri_n band_low vss dufband_gm

* tune both windings of the RF resonator
xrfarray rf_pri_p rf_pri_n rf_sec_p rf_sec_n rf_sw0 rf_sw1 rf_sw2 rf_sw3 vss dufband_rfarray

* commutate into the IF coil
xquad rf_sec_p rf_sec_n rf_tail lo_p lo_n if_pri_p if_pri_n vb_quad vg_tail vg_loop tail_sense vss
+ dufband_quad

* tune both windings of the IF resonator
xifarray if_pri_p if_pri_n if_sec_p if_sec_n if_sw0 if_sw1 if_sw2 if_sw3 vss dufband_ifarray

* drive 50 ohm
xifbuf vdd vss if_sec_p if_sec_n if_out vcs ibuf bias_en bias_en_n dufband_ifbuf

.ends dufband_core
