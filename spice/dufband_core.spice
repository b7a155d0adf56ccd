* dufband core
*
* Wires the leaf cells and the synthesised control logic. The coil terminals
* are pins, because the coils stay lumped models outside the drawn core.
*
* The blocks are extracted one by one, so the wiring between them is written
* here from the floorplan in doc/layout/floorplan.png: each RF net has the
* series inductance of its route and, where a bank of MIM capacitors tunes a
* winding, the plate and feed inductance that the kit's cap_rfcmim model gives
* for the bank's larger capacitors, because Magic extracts no inductance and
* cap_cmim carries none. Each route also carries its capacitance to vss.

* Gm stage routes
* The Gm stage's wiring to xfmr_gm and to the RF primary is its own
* subcircuit, so that the stability benches place the same routes as the core.
* The emitter and base routes sit inside the gm-boost loop.
.subckt dufband_gm_routes emit_p_block emit_n_block base_p_block base_n_block coll_p coll_n
+ emit_p emit_n base_p base_n pri_p pri_n vss

* set the route estimates, at the rates per um that dufband_core gives
.param wire_gm_coll_l=6p wire_gm_coll_c=3f
.param wire_gm_emit_l=4p wire_gm_emit_c=2f
.param wire_gm_base_l=4p wire_gm_base_c=2f

* route the collectors to the RF primary
lgm_coll_p coll_p pri_p {wire_gm_coll_l}
lgm_coll_n coll_n pri_n {wire_gm_coll_l}
xcw_gm_coll_p coll_p vss cparasitic C={wire_gm_coll_c}
xcw_gm_coll_n coll_n vss cparasitic C={wire_gm_coll_c}

* route the emitters and bases to xfmr_gm
lgm_emit_p emit_p_block emit_p {wire_gm_emit_l}
lgm_emit_n emit_n_block emit_n {wire_gm_emit_l}
lgm_base_p base_p_block base_p {wire_gm_base_l}
lgm_base_n base_n_block base_n {wire_gm_base_l}
xcw_gm_emit_p emit_p vss cparasitic C={wire_gm_emit_c}
xcw_gm_emit_n emit_n vss cparasitic C={wire_gm_emit_c}
xcw_gm_base_p base_p vss cparasitic C={wire_gm_base_c}
xcw_gm_base_n base_n vss cparasitic C={wire_gm_base_c}
.ends dufband_gm_routes

.subckt dufband_core vdd vss rf_p rf_n lo_p lo_n if_out iref en range
+ rf_code0 rf_code1 rf_code2 rf_code3 if_code0 if_code1 if_code2 if_code3
+ gm_emit_p gm_emit_n gm_base_p gm_base_n vb_gm
+ rf_pri_p rf_pri_n rf_sec_p rf_sec_n rf_tail
+ if_pri_p if_pri_n if_sec_p if_sec_n vcs

* set the route estimates
* About 0.4 pH/um for a differential pair of wide TopMetal routes, and about
* 0.15 fF/um to vss. A 10 um cap_rfcmim has about 4 pH of plate and 5.5 pH of
* feed inductance; a bank of several in parallel presents about half of one.
.param bank_rf_pri_l=6p wire_rf_pri_c=2f
.param bank_rf_sec_l=8p wire_rf_sec_c=3f
.param wire_quad_emit_l=6p wire_quad_emit_c=3f
.param wire_quad_tail_l=10p wire_quad_tail_c=3f
.param wire_if_l=10p wire_if_c=4f

* decode the pins
xctrl en range rf_code0 rf_code1 rf_code2 rf_code3 if_code0 if_code1 if_code2 if_code3
+ band_low rf_sw0 rf_sw1 rf_sw2 rf_sw3 if_sw0 if_sw1 if_sw2 if_sw3 bias_en bias_en_n vdd vss
+ dufband_ctrl

* bias everything from iref
xbias vdd vss iref bias_en bias_en_n vb_gm vb_quad vg_tail vg_loop tail_sense ibuf dufband_bias

* convert RF voltage to current
xgm rf_p rf_n gm_emit_p_block gm_emit_n_block gm_base_p_block gm_base_n_block
+ gm_coll_p gm_coll_n band_low vss dufband_gm

* route the Gm stage to its coils
xgmroutes gm_emit_p_block gm_emit_n_block gm_base_p_block gm_base_n_block gm_coll_p gm_coll_n
+ gm_emit_p gm_emit_n gm_base_p gm_base_n rf_pri_p rf_pri_n vss dufband_gm_routes

* tune both windings of the RF resonator
xrfarray bank_pri_p bank_pri_n bank_sec_p bank_sec_n rf_sw0 rf_sw1 rf_sw2 rf_sw3 vss dufband_rfarray

* feed the banks from the coil terminals
lbank_pri_p rf_pri_p bank_pri_p {bank_rf_pri_l}
lbank_pri_n rf_pri_n bank_pri_n {bank_rf_pri_l}
lbank_sec_p rf_sec_p bank_sec_p {bank_rf_sec_l}
lbank_sec_n rf_sec_n bank_sec_n {bank_rf_sec_l}
xcw_rf_pri_p rf_pri_p vss cparasitic C={wire_rf_pri_c}
xcw_rf_pri_n rf_pri_n vss cparasitic C={wire_rf_pri_c}
xcw_rf_sec_p rf_sec_p vss cparasitic C={wire_rf_sec_c}
xcw_rf_sec_n rf_sec_n vss cparasitic C={wire_rf_sec_c}

* commutate into the IF coil
xquad quad_emit_p quad_emit_n quad_tail lo_p lo_n quad_coll_p quad_coll_n vb_quad vg_tail
+ vg_loop tail_sense vss dufband_quad

* route the quad to both coils
lquad_emit_p rf_sec_p quad_emit_p {wire_quad_emit_l}
lquad_emit_n rf_sec_n quad_emit_n {wire_quad_emit_l}
lquad_tail rf_tail quad_tail {wire_quad_tail_l}
lquad_coll_p quad_coll_p if_pri_p {wire_if_l}
lquad_coll_n quad_coll_n if_pri_n {wire_if_l}
xcw_quad_emit_p quad_emit_p vss cparasitic C={wire_quad_emit_c}
xcw_quad_emit_n quad_emit_n vss cparasitic C={wire_quad_emit_c}
xcw_quad_tail quad_tail vss cparasitic C={wire_quad_tail_c}
xcw_quad_coll_p quad_coll_p vss cparasitic C={wire_if_c}
xcw_quad_coll_n quad_coll_n vss cparasitic C={wire_if_c}

* tune both windings of the IF resonator
xifarray if_pri_p if_pri_n ifarray_sec_p ifarray_sec_n if_sw0 if_sw1 if_sw2 if_sw3 vss dufband_ifarray

* route the IF secondary to the array and the buffer
lifarray_sec_p if_sec_p ifarray_sec_p {wire_if_l}
lifarray_sec_n if_sec_n ifarray_sec_n {wire_if_l}
lifbuf_p if_sec_p ifbuf_in_p {wire_if_l}
lifbuf_n if_sec_n ifbuf_in_n {wire_if_l}
xcw_ifbuf_p ifbuf_in_p vss cparasitic C={wire_if_c}
xcw_ifbuf_n ifbuf_in_n vss cparasitic C={wire_if_c}

* drive 50 ohm
xifbuf vdd vss ifbuf_in_p ifbuf_in_n if_out vcs ibuf bias_en bias_en_n dufband_ifbuf

.ends dufband_core
