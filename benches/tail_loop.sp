dufband_quad tail replica loop gain

* The drawn bias cell and quad with their loads from
* benches/core/quad_loads.spice, as in benches/core/quad_vcb.sp: the bench
* reference into iref, enabled, the LO port at rest on 50 ohm a side and no
* RF. The replica loop runs tail_sense -> Mfollower -> vg_loop -> Mreplica ->
* replica collectors -> tail_sense. A second path closes through vg_tail: the
* tail's current moves the quad's base current, the bases move the replica
* pair, and the pair moves tail_sense. That path feeds back positively, with a
* gain of about 1.1 at ss, so a break at vg_loop, which leaves it closed,
* sees an open loop with a right-half-plane pole there and no phase margin
* can be read from it. The row's break is therefore at tail_sense, at the
* quad's pin, where both paths open: the replica collectors drive, and the
* bias side keeps Cloop, the follower, Rtail_filter and the tail's gate as
* its load.
*
* Tian's method keeps both directions of the loop: a series voltage run
* (series = 1), then a shunt current run (series = 0) at the same point,
* each an AC sweep from 1 kHz to 20 GHz written to tail_loop_series.txt and
* tail_loop_shunt.txt. benches/tail_loop_post.py combines them (meas/loop.py).
* break_at_sense = 0 excites the break at vg_loop instead, at the quad's pin,
* for the cross-check of make tail-loop-crosscheck; a break that is not
* excited is a 0 V source (a wire) and a 0 A source (open).
*
* figure             definition (benches/tail_loop_post.py)
*   phase_margin_deg   180 degrees plus the loop gain's phase at 0 dB, worst crossing
*   crossover_mhz      frequency of that crossing, MHz
*   loop_gain_lf_db    loop gain at 1 kHz, dB

.include spice/coils.spice
.include benches/reference.spice
.include benches/core/quad_loads.spice
* The include holds both arrays at code 8: their switches lie outside the loop, so no trim runs.

* choose the run and the break
.param series=1 break_at_sense=1
.csparam sense_break={break_at_sense}

* hold the operating point's tolerance in the netlist
* Gear is named as in the transient benches; it sets nothing in an AC run.
.options method=gear reltol=1e-4

* start the bias reference near its gate voltage
.nodeset v(xbias.reference)=0.5

* bias the quad
xbias vdd 0 iref bias_en bias_en_n vb_gm vb_quad vg_tail vg_loop tail_sense ibuf dufband_bias

* rest the LO port on 50 ohm a side
rlo_p lo_p 0 50
rlo_n lo_n 0 50

* place the quad with its loop pins apart from the bias cell's
xquad quad_emit_p quad_emit_n quad_tail lo_p lo_n quad_coll_p quad_coll_n vb_quad vg_tail
+ quad_vg_loop quad_tail_sense 0 dufband_quad

* break at vg_loop: the follower drives, the replica's gate loads
vloop_break quad_vg_loop vg_loop dc 0 ac {series*(1-break_at_sense)}
iloop_inject 0 quad_vg_loop dc 0 ac {(1-series)*(1-break_at_sense)}

* break at tail_sense: the replica collectors drive, the sense node loads
vsense_break tail_sense quad_tail_sense dc 0 ac {series*break_at_sense}
isense_inject 0 tail_sense dc 0 ac {(1-series)*break_at_sense}

* save the breaks and the bias report alone
.save v(quad_vg_loop) i(vloop_break) v(tail_sense) i(vsense_break)
+ v(vg_loop) v(vg_tail) i(vtail)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* pick the excited break
if sense_break > 0.5
  set probe = tail_sense
  set meter = vsense_break
else
  set probe = quad_vg_loop
  set meter = vloop_break
end
echo "tail_loop: loop broken at $probe"

* report the bias
op
echo "tail_loop: vg_loop $&v(vg_loop) V, tail_sense $&v(tail_sense) V, vg_tail $&v(vg_tail) V, tail $&i(vtail) A"

* inject the series voltage
echo "tail_loop: series voltage run, 1 kHz to 20 GHz"
ac dec 20 1k 20g
let loop_voltage = v($probe)
let loop_current = i($meter)
wrdata tail_loop_series.txt loop_voltage loop_current

* inject the shunt current
echo "tail_loop: shunt current run, 1 kHz to 20 GHz"
alterparam series=0
reset
ac dec 20 1k 20g
let loop_voltage = v($probe)
let loop_current = i($meter)
wrdata tail_loop_shunt.txt loop_voltage loop_current
rusage all
.endc
.end
