* Loads of the drawn quad and bias cell
*
* Everything that the block benches place around the drawn quad and bias
* cell, but the two cells and the LO port: the supply, the enable, one code
* on both arrays, the bench reference into iref, two npn13G2 Nx=2 on vb_gm in
* place of the Gm pair, a PMOS diode in place of the IF buffer's reference on
* ibuf, xfmr_rf's secondary with the drawn RF array on the quad's emitters and
* tail, and xfmr_if's primary from vdd with the drawn IF array on its
* collectors. Routes between the blocks carry the estimates of
* spice/dufband_core.spice. A deck that includes it includes
* spice/coils.spice and benches/reference.spice first, places xbias and
* xquad on the nets below, and rests or drives lo_p and lo_n.
*
* net                        use
*   vdd, bias_en, bias_en_n    supply and enable, for xbias
*   iref, vb_gm, ibuf          xbias's reference input and loaded outputs
*   quad_emit_p, quad_emit_n   xquad's emitters
*   quad_tail                  xquad's tail; vtail meters its current
*   quad_coll_p, quad_coll_n   xquad's collectors
*
* The IF buffer's input is lumped: about 0.19 pF on in_p (its 1 pF input MIM
* in series with the follower's bootstrapped gate) and 0.31 pF on in_n (the
* common-source gate with its Miller part), wires included.

.param rail={vdd}
.param code=8
.param wire_quad_emit_l=6p wire_quad_emit_c=3f
.param wire_quad_tail_l=10p wire_quad_tail_c=3f
.param bank_rf_pri_l=6p bank_rf_sec_l=8p wire_rf_sec_c=3f
.param wire_if_l=10p wire_if_c=4f
.param buf_in_p_c=0.19p buf_in_n_c=0.31p vcs_level=0.45

* supply, enable and codes
vsupply vdd 0 {rail}
ven bias_en 0 {rail}
ven_n bias_en_n 0 0
vcode3 sw3 0 {rail*floor(code/8)}
vcode2 sw2 0 {rail*(floor(code/4)-2*floor(code/8))}
vcode1 sw1 0 {rail*(floor(code/2)-2*floor(code/4))}
vcode0 sw0 0 {rail*(code-2*floor(code/2))}

* feed iref and load the bias outputs
viref iref_bench iref 0
xgm_load_p vdd vb_gm 0 0 npn13G2 Nx=2
xgm_load_n vdd vb_gm 0 0 npn13G2 Nx=2
xbuf_reference ibuf ibuf vdd vdd sg13_lv_pmos w=40u l=1u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* RF resonator: secondary on the emitters and tail, primary from vdd, both banks
xrfcoil rf_pri_p rf_pri_n vdd rf_sec_p rf_sec_n rf_tail xfmr_rf
xrfarray bank_pri_p bank_pri_n bank_sec_p bank_sec_n sw0 sw1 sw2 sw3 0 dufband_rfarray
lbank_pri_p rf_pri_p bank_pri_p {bank_rf_pri_l}
lbank_pri_n rf_pri_n bank_pri_n {bank_rf_pri_l}
lbank_sec_p rf_sec_p bank_sec_p {bank_rf_sec_l}
lbank_sec_n rf_sec_n bank_sec_n {bank_rf_sec_l}
cw_rf_sec_p rf_sec_p 0 {wire_rf_sec_c}
cw_rf_sec_n rf_sec_n 0 {wire_rf_sec_c}
lquad_emit_p rf_sec_p quad_emit_p {wire_quad_emit_l}
lquad_emit_n rf_sec_n quad_emit_n {wire_quad_emit_l}
cw_quad_emit_p quad_emit_p 0 {wire_quad_emit_c}
cw_quad_emit_n quad_emit_n 0 {wire_quad_emit_c}
* sense the tail current at the centre tap
vtail rf_tail tail_route 0
lquad_tail tail_route quad_tail {wire_quad_tail_l}
cw_quad_tail quad_tail 0 {wire_quad_tail_c}

* IF resonator: primary from vdd on the collectors, secondary to the array and buffer
xifcoil if_pri_p if_pri_n vdd if_sec_p if_sec_n vcs xfmr_if
vvcs vcs 0 {vcs_level}
lquad_coll_p quad_coll_p if_pri_p {wire_if_l}
lquad_coll_n quad_coll_n if_pri_n {wire_if_l}
cw_quad_coll_p quad_coll_p 0 {wire_if_c}
cw_quad_coll_n quad_coll_n 0 {wire_if_c}
xifarray if_pri_p if_pri_n ifarray_sec_p ifarray_sec_n sw0 sw1 sw2 sw3 0 dufband_ifarray
lifarray_sec_p if_sec_p ifarray_sec_p {wire_if_l}
lifarray_sec_n if_sec_n ifarray_sec_n {wire_if_l}
lifbuf_p if_sec_p ifbuf_in_p {wire_if_l}
lifbuf_n if_sec_n ifbuf_in_n {wire_if_l}
cbuf_p ifbuf_in_p 0 {buf_in_p_c}
cbuf_n ifbuf_in_n 0 {buf_in_n_c}
