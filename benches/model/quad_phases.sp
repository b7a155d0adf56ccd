dufband-mixer model block runs: the quad at frozen LO phases

* The model bench fills the fields written between at signs. The LO is AC-coupled inside the
* quad, so a DC level at the LO pins never reaches the bases: each phase is
* frozen by forcing the base nets through 1 H chokes, which are shorts at DC
* and open at RF. The tail's gate and the loop's output, which reaches that
* gate through a resistor, are held at their rest values the same way,
* because the tail loop is far slower than the LO and holds its average. With
* the tail's gate alone held, the operating point of one phase failed to
* converge at ss. The 1 Tohm shunt at every node steadies the operating
* point: without it, phase 0 at ss under the planted fault
* ifbuf_stopper_swapped failed every stepping method once the Gm stage's
* neutralising capacitors changed the extracted netlist. The phases'
* results move by under 1e-5 of full scale with it.
* The forcing follows the cosine of the phase, so phases past half a period
* repeat earlier ones; the bench runs phases 0 to N/2 and mirrors them.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/coils.spice
.include @ROOT@/spice/dufband_core.spice
.include @ROOT@/benches/model/open_coils.spice
.param rf_ghz=@RF_GHZ@
.param range_hi=@RANGE_HI@
.param lo_on=0
.include @ROOT@/benches/reference.spice
.include @ROOT@/benches/fixture.spice
.options method=gear reltol=1e-4 rshunt=1e12

* freeze the LO phase at the bases
vfreeze_p freeze_p 0 dc @VB_P@
lfreeze_p freeze_p xdut.xcore.xquad.base_p 1
vfreeze_n freeze_n 0 dc @VB_N@
lfreeze_n freeze_n xdut.xcore.xquad.base_n 1
vfreeze_tail freeze_tail 0 dc @VG_TAIL@
lfreeze_tail freeze_tail xdut.xcore.vg_tail 1
vfreeze_loop freeze_loop 0 dc @VG_LOOP@
lfreeze_loop freeze_loop xdut.xcore.vg_loop 1

* drive the quad's emitters from the secondary's terminals
isec xdut.rf_sec_n xdut.rf_sec_p dc 0 ac 1

* short the IF primary and sense the quad's output current
vif_sense xdut.if_pri_p if_short_middle 0
cif_short if_short_middle xdut.if_pri_n 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam rinj=1e12
reset

* step the LO phase over half a period
let phases = @PHASES@
let step = 0
while step <= phases/2
  let angle = 2*pi*step/phases
  let drive = @A_BASE@*cos(angle)
  let level_p = @VB_P@ + drive
  let level_n = @VB_N@ - drive
  alter vfreeze_p dc = $&level_p
  alter vfreeze_n dc = $&level_n
  ac lin 3 @RF_START@ @RF_STOP@
  let v_sec = v(xdut.rf_sec_p) - v(xdut.rf_sec_n)
  let i_if = i(vif_sense)
  let index = step
  wrdata phase_{$&index}.txt v_sec i_if
  destroy all
  let step = step + 1
end
echo "quad_phases: done"
.endc
.end
