* dufband_bias wake-up into its loads
*
* The bias cell fed with 100 uA from benches/reference.spice, loaded as in
* the mixer: two npn13G2 Nx=2 on vb_gm in place of the Gm pair (emitters to
* vss), the drawn quad on vb_quad, vg_tail, vg_loop and tail_sense with its
* emitters and tail on xfmr_rf's secondary and its collectors on xfmr_if's
* primary from vdd, and a PMOS diode in place of the IF buffer's reference on
* ibuf. The LO pins rest on 50 ohm. bias_en steps from 0 to vdd at 5 ns with
* a 50 ps edge, bias_en_n the other way.
*
* figure      definition
*   wake_ns     last time after the step at which the tail, Gm pair, ibuf or
*               iref current lies outside 2 % of its value at 405 ns, ns

.include spice/coils.spice
.param rail={vdd}
.param step_at=5n window_end=405n

* supply and enable
vsupply vdd 0 {rail}
ven bias_en 0 pulse(0 {rail} {step_at} 50p 50p 1 2)
ven_n bias_en_n 0 pulse({rail} 0 {step_at} 50p 50p 1 2)

* bias from the bench reference
.include benches/reference.spice
viref iref_bench iref 0
xbias vdd 0 iref bias_en bias_en_n vb_gm vb_quad vg_tail vg_loop tail_sense ibuf dufband_bias

* load vb_gm with the Gm pair
vgm vdd gm_coll 0
xgm_load_p gm_coll vb_gm 0 0 npn13G2 Nx=2
xgm_load_n gm_coll vb_gm 0 0 npn13G2 Nx=2

* load ibuf with the IF buffer's reference diode
vibuf buf_reference ibuf 0
xbuf_reference buf_reference buf_reference vdd vdd sg13_lv_pmos w=40u l=1u ng=8 m=1
+ as=9.1p ad=7.6p ps=53.64u pd=43.04u

* load the quad bias pins with the quad in its coils
xquad quad_emit_p quad_emit_n quad_tail lo_p lo_n quad_coll_p quad_coll_n vb_quad vg_tail
+ vg_loop tail_sense 0 dufband_quad
rlo_p lo_p 0 50
rlo_n lo_n 0 50
xrfcoil rf_pri_p rf_pri_n vdd quad_emit_p quad_emit_n rf_tail xfmr_rf
vtail rf_tail quad_tail 0
xifcoil quad_coll_p quad_coll_n vdd if_sec_p if_sec_n 0 xfmr_if

* integrate with gear in the netlist
* The trapezoidal rule rings from point to point on i(vibuf).
.options method=gear

.control
set num_threads=1

* step the enable and record every bias current
echo "bias_wake: transient to 405 ns, enable at 5 ns"
tran 50p 405n
let i_tail = i(vtail)
let i_gm = i(vgm)
let i_buf = i(vibuf)
let i_ref = i(viref)
let t_step = 5e-9

* take each final value as the mean of the last 10 ns
meas tran final_tail avg i_tail from=395n to=405n
meas tran final_gm avg i_gm from=395n to=405n
meas tran final_buf avg i_buf from=395n to=405n
meas tran final_ref avg i_ref from=395n to=405n

* find the last time outside the 2 % band, current by current
let wake = 0
foreach name tail gm buf ref
  let final = final_{$name}
  let outside = abs(i_{$name} / final - 1) gt 0.02
  let t_out = vecmax(outside * time) - t_step
  echo "bias_wake: i_$name final $&final A, last outside 2 % at $&t_out s after the step"
  if t_out > wake
    let wake = t_out
  end
end
let wake_ns = 1e9 * wake
echo "wake_ns = $&wake_ns"
.endc
.end
