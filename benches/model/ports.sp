dufband-mixer model block runs: admittances at the coil terminals

* The model bench fills the fields written between at signs. Each block is measured in place,
* with the coils opened (benches/model/open_coils.spice), the bias from iref
* and the pins driven as in every whole-macro bench.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/coils.spice
.include @ROOT@/spice/dufband_core.spice
.include @ROOT@/benches/model/open_coils.spice
.param rf_ghz=@RF_GHZ@
.param range_hi=@RANGE_HI@
.include @ROOT@/benches/reference.spice
.include @ROOT@/benches/fixture.spice

.options method=gear reltol=1e-4

* drive each coil port with a differential test current
ipri xdut.rf_pri_n xdut.rf_pri_p dc 0 ac 0
isec xdut.rf_sec_n xdut.rf_sec_p dc 0 ac 0
iifpri xdut.if_pri_n xdut.if_pri_p dc 0 ac 0
iifsec xdut.if_sec_n xdut.if_sec_p dc 0 ac 0

* short the RF primary for the Gm stage's output current
* The capacitor is open at DC and shorts only the differential signal.
.param pri_short=1e-18
vpri_sense xdut.rf_pri_p pri_short_middle 0
cpri_short pri_short_middle xdut.rf_pri_n {pri_short}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* open the IF injection of the fixture
alterparam rinj=1e12
reset

* report the quad's rest point
op
let base_p = v(xdut.xcore.xquad.base_p)
let base_n = v(xdut.xcore.xquad.base_n)
let vg_tail = v(xdut.xcore.vg_tail)
let vg_loop = v(xdut.xcore.vg_loop)
echo "rest base_p = $&base_p"
echo "rest base_n = $&base_n"
echo "rest vg_tail = $&vg_tail"
echo "rest vg_loop = $&vg_loop"
destroy all

* sweep each code that sets one bit, and codes 0 and 15
foreach code 0 1 2 4 8 15
  let level0 = vdd_bench*($code - 2*floor($code/2))
  let level1 = vdd_bench*(floor($code/2) - 2*floor($code/4))
  let level2 = vdd_bench*(floor($code/4) - 2*floor($code/8))
  let level3 = vdd_bench*floor($code/8)
  alter vrf0 dc = $&level0
  alter vrf1 dc = $&level1
  alter vrf2 dc = $&level2
  alter vrf3 dc = $&level3
  alter vif0 dc = $&level0
  alter vif1 dc = $&level1
  alter vif2 dc = $&level2
  alter vif3 dc = $&level3

  * measure both RF ports; the opened coil leaves them independent
  alter ipri acmag = 1
  alter isec acmag = 1
  alter iifpri acmag = 0
  alter iifsec acmag = 0
  ac lin @RF_POINTS@ @RF_START@ @RF_STOP@
  let z_pri = v(xdut.rf_pri_p) - v(xdut.rf_pri_n)
  let z_sec = v(xdut.rf_sec_p) - v(xdut.rf_sec_n)
  wrdata rf_ports_{$code}.txt z_pri z_sec
  destroy all

  * measure both IF ports and the buffer's output at the model's points
  * The IF ports do not depend on the RF range, so one range measures them.
  * ngspice drops the stop of a two-point linear sweep, so it takes three.
  if @IF_PORTS@
    alter ipri acmag = 0
    alter isec acmag = 0
    alter iifpri acmag = 1
    alter iifsec acmag = 1
    ac lin 3 @IF_START@ @IF_STOP@
    let z_if_pri = v(xdut.if_pri_p) - v(xdut.if_pri_n)
    let z_if_sec = v(xdut.if_sec_p) - v(xdut.if_sec_n)
    let v_out = v(if_out)
    wrdata if_ports_{$code}.txt z_if_pri z_if_sec v_out
    destroy all
    alter iifpri acmag = 0
    alter iifsec acmag = 0
  end
  echo "ports: code $code done"
end

* take the LO's swing at the quad's bases
alter ipri acmag = 0
alter isec acmag = 0
alter @vlo_p[acmag] = @LO_VPK@
alter @vlo_n[acmag] = @LO_VPK@
alter @vlo_n[acphase] = 180
ac lin 1 @LO_HZ@ @LO_HZ@
let v_base = v(xdut.xcore.xquad.base_p) - v(xdut.xcore.xquad.base_n)
wrdata lo_base.txt v_base
destroy all
alter @vlo_p[acmag] = 0
alter @vlo_n[acmag] = 0

* short the primary and drive the RF port
alter cpri_short c = 1
alter @vrf_p[acmag] = 1
alter @vrf_n[acmag] = 1
alter @vrf_n[acphase] = 180
ac lin @RF_POINTS@ @RF_START@ @RF_STOP@
let i_gm = i(vpri_sense)
let v_pri = v(xdut.rf_pri_p) - v(xdut.rf_pri_n)
wrdata gm_transfer.txt i_gm v_pri
echo "ports: done"
.endc
.end
