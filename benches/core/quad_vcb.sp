* dufband_quad collector-base headroom under LO drive
*
* The drawn quad alone, loaded as in the mixer: xfmr_rf's secondary with the
* drawn RF array on its emitters and tail, xfmr_if's primary from vdd with the
* drawn IF array on its collectors, and the bias cell fed with 100 uA from
* benches/reference.spice, enabled. The LO drives 0 dBm from 50 ohm a side,
* 0.447 V peak open circuit, at 20 GHz (8 GHz below a 28 GHz RF); RF is off.
* Routes between the blocks carry the estimates of spice/dufband_core.spice.
* benches/core/quad_loads.spice places the loads, the supply and the code.
*
* figure      definition
*   vcb_min_v   least v(collector) - v(base) of Q1 to Q4, 18 to 20 ns, V
*   tail_ma     mean tail current, 18 to 20 ns, mA
*
* The tail's replica loop settles on the LO's rectified base swing within
* about 15 ns, so the figures are read after 18 ns.

.include spice/coils.spice
.include benches/reference.spice
.include benches/core/quad_loads.spice
.param lo_vpk=0.447 lo_ghz=20

* bias from the bench reference
xbias vdd 0 iref bias_en bias_en_n vb_gm vb_quad vg_tail vg_loop tail_sense ibuf dufband_bias

* drive the LO from 50 ohm a side
vlo_p lo_src_p 0 dc 0 sin(0 {lo_vpk} {lo_ghz*1e9})
vlo_n lo_src_n 0 dc 0 sin(0 {-lo_vpk} {lo_ghz*1e9})
rlo_p lo_src_p lo_p 50
rlo_n lo_src_n lo_n 50

* place the quad
xquad quad_emit_p quad_emit_n quad_tail lo_p lo_n quad_coll_p quad_coll_n vb_quad vg_tail
+ vg_loop tail_sense 0 dufband_quad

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
