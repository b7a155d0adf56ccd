* dufband_quad collector-base headroom under LO drive
*
* The drawn quad alone, loaded as in the mixer: xfmr_rf's secondary with the
* drawn RF array on its emitters and tail, xfmr_if's primary from vdd with the
* drawn IF array on its collectors, and the bias cell fed with 100 uA from
* benches/reference.spice, enabled. The LO drives 0 dBm from 50 ohm a side,
* 0.447 V peak open circuit, at 20 GHz (8 GHz below a 28 GHz RF); RF is off.
* Routes between the blocks carry the estimates of spice/dufband_core.spice.
*
* figure      definition
*   vcb_min_v   least v(collector) - v(base) of Q1 to Q4, 18 to 20 ns, V
*   tail_ma     mean tail current, 18 to 20 ns, mA
*
* The tail's replica loop settles on the LO's rectified base swing within
* about 15 ns, so the figures are read after 18 ns.
*
* The IF buffer's input is lumped: about 0.19 pF on in_p (its 1 pF input MIM
* in series with the follower's bootstrapped gate) and 0.31 pF on in_n (the
* common-source gate with its Miller part), wires included.

.include spice/coils.spice
.param rail={vdd}
.param code=8 lo_vpk=0.447 lo_ghz=20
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

* bias from the bench reference
.include benches/reference.spice
viref iref_bench iref 0
xbias vdd 0 iref bias_en bias_en_n vb_gm vb_quad vg_tail vg_loop tail_sense ibuf dufband_bias
xgm_load_p vdd vb_gm 0 0 npn13G2 Nx=2
xgm_load_n vdd vb_gm 0 0 npn13G2 Nx=2
xbuf_reference ibuf ibuf vdd vdd sg13_lv_pmos w=40u l=1u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* drive the LO from 50 ohm a side
vlo_p lo_src_p 0 dc 0 sin(0 {lo_vpk} {lo_ghz*1e9})
vlo_n lo_src_n 0 dc 0 sin(0 {-lo_vpk} {lo_ghz*1e9})
rlo_p lo_src_p lo_p 50
rlo_n lo_src_n lo_n 50

* place the quad
xquad quad_emit_p quad_emit_n quad_tail lo_p lo_n quad_coll_p quad_coll_n vb_quad vg_tail
+ vg_loop tail_sense 0 dufband_quad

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

.control
set num_threads=1

* report the bias
op
echo "quad_vcb: vb_quad $&v(vb_quad) V, vg_tail $&v(vg_tail) V, tail $&i(vtail) A at rest"

* run 20 ns with the LO on and read the last 2 ns
echo "quad_vcb: transient 20 ns, LO on at 20 GHz"
tran 2p 20n
let vcb_q1 = v(quad_coll_p) - v(xquad.base_p)
let vcb_q2 = v(quad_coll_n) - v(xquad.base_n)
let vcb_q3 = v(quad_coll_p) - v(xquad.base_n)
let vcb_q4 = v(quad_coll_n) - v(xquad.base_p)
meas tran vcb_q1_min min vcb_q1 from=18n to=20n
meas tran vcb_q2_min min vcb_q2 from=18n to=20n
meas tran vcb_q3_min min vcb_q3 from=18n to=20n
meas tran vcb_q4_min min vcb_q4 from=18n to=20n
meas tran tail_mean avg i(vtail) from=18n to=20n

* take the least of the four
let least = vcb_q1_min
if vcb_q2_min < least
  let least = vcb_q2_min
end
if vcb_q3_min < least
  let least = vcb_q3_min
end
if vcb_q4_min < least
  let least = vcb_q4_min
end
let vcb_min_v = least
let tail_ma = 1000 * tail_mean
echo "vcb_min_v = $&vcb_min_v"
echo "tail_ma = $&tail_ma"
.endc
.end
