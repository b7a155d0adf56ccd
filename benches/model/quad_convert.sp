dufband-mixer model block runs: the quad converting under its LO

* The model bench fills the fields written between at signs. The drawn quad
* with its bias, in xfmr_rf's secondary with the drawn RF array, as in
* benches/core/quad_vcb.sp. The LO drives 0 dBm from 50 ohm a side at RF
* minus 8 GHz. A differential RF current of 1 mA drives the secondary's
* terminals, and the collectors are shorted differentially at the IF through
* 100 pF, with 100 nH chokes from vdd. The IF current per volt of RF across
* the emitters is the quad's conversion, with its switching dynamics.
* The 1 Tohm shunt at every node steadies the transient's first steps: without
* it the run at ff in the low range stops at 17 fs with 'timestep too small'
* in the tail replica's npn. It moves the conversion by under 2e-4 of its
* value at every corner.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/coils.spice
.options method=gear reltol=1e-4 rshunt=1e12
.param rail={vdd}
.param lo_vpk=@LO_VPK@ lo_hz=@LO_HZ@ rf_hz=@RF_HZ@ drive=1m
.param wire_quad_emit_l=6p wire_quad_emit_c=3f
.param wire_quad_tail_l=10p wire_quad_tail_c=3f
.param bank_rf_pri_l=6p bank_rf_sec_l=8p wire_rf_sec_c=3f
.param wire_if_l=10p wire_if_c=4f

* supply, enable and code 0
vsupply vdd 0 {rail}
ven bias_en 0 {rail}
ven_n bias_en_n 0 0
vcode3 sw3 0 0
vcode2 sw2 0 0
vcode1 sw1 0 0
vcode0 sw0 0 0

* bias from the bench reference
.include @ROOT@/benches/reference.spice
viref iref_bench iref 0
xbias vdd 0 iref bias_en bias_en_n vb_gm vb_quad vg_tail vg_loop tail_sense ibuf dufband_bias
xgm_load_p vdd vb_gm 0 0 npn13G2 Nx=2
xgm_load_n vdd vb_gm 0 0 npn13G2 Nx=2
xbuf_reference ibuf ibuf vdd vdd sg13_lv_pmos w=40u l=1u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* drive the LO from 50 ohm a side
vlo_p lo_src_p 0 dc 0 sin(0 {lo_vpk} {lo_hz})
vlo_n lo_src_n 0 dc 0 sin(0 {-lo_vpk} {lo_hz})
rlo_p lo_src_p lo_p 50
rlo_n lo_src_n lo_n 50

* place the quad
xquad quad_emit_p quad_emit_n quad_tail lo_p lo_n quad_coll_p quad_coll_n vb_quad vg_tail
+ vg_loop tail_sense 0 dufband_quad

* RF resonator's secondary with both banks, the primary left open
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
lquad_tail rf_tail quad_tail {wire_quad_tail_l}
cw_quad_tail quad_tail 0 {wire_quad_tail_c}

* drive RF current into the secondary
irf rf_sec_n rf_sec_p dc 0 sin(0 {drive} {rf_hz})

* short the collectors at the IF and sense the quad's output
lchoke_p vdd quad_coll_p 100n
lchoke_n vdd quad_coll_n 100n
cw_quad_coll_p quad_coll_p 0 {wire_if_c}
cw_quad_coll_n quad_coll_n 0 {wire_if_c}
vif_sense quad_coll_p if_short_middle 0
cif_short if_short_middle quad_coll_n 100p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* take the rest admittance of the emitters with the LO off
alter @vlo_p[acmag] = 0
alter irf acmag = 1
ac lin 1 @RF_HZ@ @RF_HZ@
let v_rest = v(rf_sec_p) - v(rf_sec_n)
wrdata quad_rest.txt v_rest
destroy all
alter irf acmag = 0

* convert, the step scaled to the RF period
* The tail's replica loop settles after the LO starts. At ss_cold and 27 GHz
* the last 4 ns up to 7 ns give the conversion of a 25 ns run within 0.1 %.
tran @STEP@ @STOP@ 0 @STEP@
let v_sec = v(rf_sec_p) - v(rf_sec_n)
let i_if = i(vif_sense)
wrdata quad_convert.txt v_sec i_if
echo "quad_convert: done"
.endc
.end
