* dufband_bias block bench
*
* Wakes the bias generator into its mixer loads, holds it on, steps the ibuf
* node to 0.4 V and 0.8 V, and powers it down again, all in one transient.
* Build the netlist (build/xschem/dufband_bias.spice) first, then run from
* the repository root:
*
*   ngspice -b benches/blocks/bias_block.sp
*
* The six lines under "select the corner" set the typical corner. For
* another, change the four model sections, the supply and the temperature.
* The run exits with status 1 when a figure misses its limit.
*
* time      event
*   20 ns   bias_en rises; the wake time counts from here
*  300 ns   settled values, averaged over the 10 ns before
*  320 ns   ibuf node to 0.4 V, read over the 10 ns before 370 ns
*  370 ns   ibuf node to 0.8 V, read over the 10 ns before 420 ns
*  420 ns   ibuf node back to 0.5 V
*  440 ns   bias_en falls
* 1440 ns   power-down current, averaged over the last 100 ns
*
* loads
*   vb_gm    two npn13G2 Nx=2, bases through 2 ohm, emitters through 1 ohm
*            to vss, collectors at vdd
*   vg_tail  20 tail units sg13_lv_nmos w=20u l=0.5u ng=4, drains at 0.2 V
*   vb_quad  30 kohm into a diode-connected npn13G2, about 15 uA
*   ibuf     a source at 0.5 V
*   iref     100 uA from a PMOS mirror on its own 1.2 V rail
*
* limits, checked at every corner
*   wake time              100 ns
*   block supply current   0.6 mA
*   power-down current     0.3 uA, block and Gm pair from vdd
*   vb_quad switch         20 ohm
*   vb_gm filter drop      3 mV

* select the corner
.param supply=1.2
.temp 27
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

* set the timeline
.param t_enable=20n t_final=300n t_low=320n t_high=370n t_back=420n
.param t_disable=440n t_stop=1440n edge=50p
.csparam t_enable={t_enable}
.csparam t_final={t_final}
.csparam t_high={t_high}
.csparam t_back={t_back}
.csparam t_disable={t_disable}
.csparam t_stop={t_stop}

* Trapezoidal integration rings from step to step on the iref meter; gear
* does not.
.options noinit method=gear

.include ../../build/xschem/dufband_bias.spice

* drive the supplies
vvdd vdd 0 {supply}
vmeter_block vdd vdd_block 0
vbench bench_rail 0 1.2

* drive the enable pair
vbias_en bias_en_source 0 pwl(0 0 {t_enable} 0 {t_enable+edge} {supply}
+ {t_disable} {supply} {t_disable+edge} 0)
rbias_en bias_en_source bias_en 1k
vbias_en_n bias_en_n_source 0 pwl(0 {supply} {t_enable} {supply} {t_enable+edge} 0
+ {t_disable} 0 {t_disable+edge} {supply})
rbias_en_n bias_en_n_source bias_en_n 1k

* mirror the reference current
* The 2.2 kohm drops the reference drain to about the output's voltage,
* which keeps the copy within 2 % without a long, slow device.
ibench_reference bench_gate 0 100u
rbench_reference bench_drain bench_gate 2.2k
xbench_reference bench_drain bench_gate bench_rail bench_rail sg13_lv_pmos
+ w=40u l=1u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xbench_mirror bench_out bench_gate bench_rail bench_rail sg13_lv_pmos
+ w=40u l=1u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u
vmeter_iref bench_out iref 0

* place the bias block
xbias vdd_block 0 iref bias_en bias_en_n vb_gm vb_quad vg_tail ibuf dufband_bias

* load vb_gm with the Gm pair
rgm_p vb_gm gm_base_p 2
xgm_p gm_collector_p gm_base_p gm_emitter_p 0 npn13G2 Nx=2
rcoil_p gm_emitter_p 0 1
vmeter_gm_p vdd gm_collector_p 0
rgm_n vb_gm gm_base_n 2
xgm_n gm_collector_n gm_base_n gm_emitter_n 0 npn13G2 Nx=2
rcoil_n gm_emitter_n 0 1
vmeter_gm_n vdd gm_collector_n 0

* load vg_tail with 20 units
vtail tail_drain 0 0.2
xtail01 tail_drain vg_tail 0 0 sg13_lv_nmos w=20u l=0.5u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xtail02 tail_drain vg_tail 0 0 sg13_lv_nmos w=20u l=0.5u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xtail03 tail_drain vg_tail 0 0 sg13_lv_nmos w=20u l=0.5u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xtail04 tail_drain vg_tail 0 0 sg13_lv_nmos w=20u l=0.5u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xtail05 tail_drain vg_tail 0 0 sg13_lv_nmos w=20u l=0.5u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xtail06 tail_drain vg_tail 0 0 sg13_lv_nmos w=20u l=0.5u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xtail07 tail_drain vg_tail 0 0 sg13_lv_nmos w=20u l=0.5u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xtail08 tail_drain vg_tail 0 0 sg13_lv_nmos w=20u l=0.5u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xtail09 tail_drain vg_tail 0 0 sg13_lv_nmos w=20u l=0.5u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xtail10 tail_drain vg_tail 0 0 sg13_lv_nmos w=20u l=0.5u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xtail11 tail_drain vg_tail 0 0 sg13_lv_nmos w=20u l=0.5u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xtail12 tail_drain vg_tail 0 0 sg13_lv_nmos w=20u l=0.5u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xtail13 tail_drain vg_tail 0 0 sg13_lv_nmos w=20u l=0.5u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xtail14 tail_drain vg_tail 0 0 sg13_lv_nmos w=20u l=0.5u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xtail15 tail_drain vg_tail 0 0 sg13_lv_nmos w=20u l=0.5u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xtail16 tail_drain vg_tail 0 0 sg13_lv_nmos w=20u l=0.5u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xtail17 tail_drain vg_tail 0 0 sg13_lv_nmos w=20u l=0.5u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xtail18 tail_drain vg_tail 0 0 sg13_lv_nmos w=20u l=0.5u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xtail19 tail_drain vg_tail 0 0 sg13_lv_nmos w=20u l=0.5u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xtail20 tail_drain vg_tail 0 0 sg13_lv_nmos w=20u l=0.5u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* load vb_quad with 15 uA
vmeter_quad vb_quad quad_load 0
rquad quad_load quad_base 30k
xquad quad_base quad_base 0 0 npn13G2 Nx=1

* hold the ibuf node
vibuf ibuf 0 pwl(0 0.5 {t_low} 0.5 {t_low+edge} 0.4 {t_high} 0.4 {t_high+edge} 0.8
+ {t_back} 0.8 {t_back+edge} 0.5)

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1

* run wake, hold, ibuf steps and power-down
echo "bias_block: transient to $&t_stop s, enable at $&t_enable s, disable at $&t_disable s"
tran 50p $&t_stop 0 100p

* stop when the transient gave no data
let ran = 0
let ran = length(time) gt 1
if ran eq 0
  echo "bias_block: transient failed"
  quit 1
end
let points = length(time)
let supply = v(vdd)[0]
echo "bias_block: transient done, $&points points"

* name the currents
let i_gm = i(vmeter_gm_p) + i(vmeter_gm_n)
let i_tail = -i(vtail)
let i_ibuf = -i(vibuf)
let i_iref = i(vmeter_iref)
let i_block = i(vmeter_block)
let i_supply = -i(vvdd)
let i_quad = i(vmeter_quad)

* average the settled values
let t_read = t_final - 10n
meas tran final_gm avg i_gm from=$&t_read to=$&t_final
meas tran final_tail avg i_tail from=$&t_read to=$&t_final
meas tran final_ibuf avg i_ibuf from=$&t_read to=$&t_final
meas tran final_iref avg i_iref from=$&t_read to=$&t_final
meas tran final_block avg i_block from=$&t_read to=$&t_final
meas tran final_supply avg i_supply from=$&t_read to=$&t_final
meas tran final_quad avg i_quad from=$&t_read to=$&t_final
meas tran final_vb_gm avg v(vb_gm) from=$&t_read to=$&t_final
meas tran final_vb_quad avg v(vb_quad) from=$&t_read to=$&t_final
meas tran final_vg_tail avg v(vg_tail) from=$&t_read to=$&t_final
meas tran final_iref_volts avg v(iref) from=$&t_read to=$&t_final
meas tran final_replica avg v(xbias.gm_replica) from=$&t_read to=$&t_final

* read ibuf at 0.4 V and 0.8 V
let t_read = t_high - 10n
meas tran ibuf_low avg i_ibuf from=$&t_read to=$&t_high
let t_read = t_back - 10n
meas tran ibuf_high avg i_ibuf from=$&t_read to=$&t_back

* read power-down at the end
let t_read = t_stop - 100n
meas tran off_supply avg i_supply from=$&t_read to=$&t_stop
meas tran off_block avg i_block from=$&t_read to=$&t_stop
meas tran off_tail avg i_tail from=$&t_read to=$&t_stop
meas tran off_iref avg i_iref from=$&t_read to=$&t_stop
meas tran off_vb_gm avg v(vb_gm) from=$&t_read to=$&t_stop
meas tran off_vb_quad avg v(vb_quad) from=$&t_read to=$&t_stop
meas tran off_vg_tail avg v(vg_tail) from=$&t_read to=$&t_stop
meas tran off_mirror_gate avg v(xbias.mirror_gate) from=$&t_read to=$&t_stop
meas tran off_reference avg v(xbias.reference) from=$&t_read to=$&t_stop

* find the last time each current leaves its 2 % band
* Samples before the edge lie outside the band too, so the latest sample
* outside gives the wake time whatever the current did before.
let window = time lt t_final
let wake = 0
set slowest = none
foreach name gm tail ibuf iref
  let outside = abs(i_$name - final_$name) gt 0.02*abs(final_$name)
  let wake_$name = vecmax(outside*window*time) - t_enable
  if wake_$name gt wake
    let wake = wake_$name
    set slowest = $name
  end
end

* convert for the report
let gm_ua = final_gm*1e6
let tail_ua = final_tail*1e6
let ibuf_ua = final_ibuf*1e6
let iref_ua = final_iref*1e6
let quad_ua = final_quad*1e6
let block_ua = final_block*1e6
let supply_ua = final_supply*1e6
let ibuf_low_ua = ibuf_low*1e6
let ibuf_high_ua = ibuf_high*1e6
let drop_mv = (final_replica - final_vb_gm)*1e3
let quad_ohm = (supply - final_vb_quad)/final_quad
let wake_ns = wake*1e9
let wake_gm_ns = wake_gm*1e9
let wake_tail_ns = wake_tail*1e9
let wake_ibuf_ns = wake_ibuf*1e9
let wake_iref_ns = wake_iref*1e9
let off_supply_ua = off_supply*1e6
let off_block_ua = off_block*1e6
let off_tail_ua = off_tail*1e6
let off_iref_ua = off_iref*1e6

* report
echo "bias_block: settled at $&t_final s, supply $&supply V"
echo "  vb_gm    $&final_vb_gm V, Gm pair $&gm_ua uA, filter drop $&drop_mv mV"
echo "  vb_quad  $&final_vb_quad V, load $&quad_ua uA, switch $&quad_ohm ohm"
echo "  vg_tail  $&final_vg_tail V, tail $&tail_ua uA at 0.2 V"
echo "  ibuf     $&ibuf_ua uA at 0.5 V, $&ibuf_low_ua uA at 0.4 V, $&ibuf_high_ua uA at 0.8 V"
echo "  iref     $&final_iref_volts V, $&iref_ua uA"
echo "  vdd      block $&block_ua uA, with the Gm pair $&supply_ua uA"
echo "bias_block: wake $&wake_ns ns, slowest $slowest"
echo "  gm $&wake_gm_ns ns, tail $&wake_tail_ns ns, ibuf $&wake_ibuf_ns ns, iref $&wake_iref_ns ns"
echo "bias_block: power-down at $&t_stop s"
echo "  vdd      $&off_supply_ua uA, block alone $&off_block_ua uA"
echo "  tail     $&off_tail_ua uA from the 0.2 V drain source"
echo "  iref     $&off_iref_ua uA"
echo "  vb_gm $&off_vb_gm V, vb_quad $&off_vb_quad V, vg_tail $&off_vg_tail V"
echo "  npn bases $&off_reference V, PMOS mirror gates $&off_mirror_gate V"

* check limits
let failed = 0
if wake gt 100n
  let failed = failed + 1
  echo "bias_block: wake FAIL, over 100 ns"
end
if final_block gt 600u
  let failed = failed + 1
  echo "bias_block: block supply FAIL, over 0.6 mA"
end
if off_supply gt 0.3u
  let failed = failed + 1
  echo "bias_block: power-down FAIL, over 0.3 uA"
end
if quad_ohm gt 20
  let failed = failed + 1
  echo "bias_block: vb_quad switch FAIL, over 20 ohm"
end
if drop_mv gt 3
  let failed = failed + 1
  echo "bias_block: vb_gm filter drop FAIL, over 3 mV"
end
if failed gt 0
  echo "bias_block: $&failed failed"
  quit 1
end
echo "bias_block: pass"
quit 0
.endc

.end
