* The cells of bench gain
* dufband_bias, extracted by Magic
.subckt dufband_bias vdd vss iref bias_en bias_en_n vb_gm vb_quad vg_tail vg_loop tail_sense ibuf
.ends
* dufband_gm, extracted by Magic
.subckt dufband_gm rf_p rf_n emit_p emit_n base_p base_n coll_p coll_n band_low vss
.ends
* dufband_rfarray, extracted by Magic
.subckt dufband_rfarray pri_p pri_n sec_p sec_n sw0 sw1 sw2 sw3 vss
.ends
* dufband_quad, extracted by Magic
.subckt dufband_quad sec_p sec_n tail lo_p lo_n if_p if_n vb_quad vg_tail vg_loop tail_sense vss
.ends
* dufband_ifarray, extracted by Magic
.subckt dufband_ifarray pri_p pri_n sec_p sec_n sw0 sw1 sw2 sw3 vss
.ends
* dufband_ctrl
.subckt dufband_ctrl en range rf_code0 rf_code1 rf_code2 rf_code3 if_code0 if_code1 if_code2 if_code3 band_low rf_sw0 rf_sw1 rf_sw2 rf_sw3 if_sw0 if_sw1 if_sw2 if_sw3 bias_en bias_en_n vdd vss
.ends
* dufband_ifbuf
.subckt dufband_ifbuf vdd vss in_p in_n out vcs ibias bias_en bias_en_n
.ends
