IF buffer block bench
* Bench for dufband_ifbuf at one corner.
*
* Netlist the cell first into build/xschem/dufband_ifbuf.spice (relative to
* the repository root); the .include below finds it relative to this file, so
* you can run the deck from any folder:
*   ngspice -b benches/blocks/ifbuf_block.sp
* The corner is set by the three .lib lines, .temp and the supply parameter:
*   typical  mos_tt res_typ cap_typ, 27 C, 1.2 V
*   slow     mos_ss res_wcs cap_wcs, -40 C or 85 C, 1.08 V
*   fast     mos_ff res_bcs cap_bcs, -40 C or 85 C, 1.32 V
* The deck loads the OSDI models itself and needs no .spiceinit.

.include ../../build/xschem/dufband_ifbuf.spice

* select the corner
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param supply=1.2

.param drive_frequency=8g amplitude=25m

* supply the cell alone
vdd vdd 0 {supply}

* enable at 5 ns, disable at 200 ns
vbias_en bias_en 0 dc {supply} pulse(0 {supply} 5n 100p 100p 195n 1)
vbias_en_n bias_en_n 0 dc 0 pulse({supply} 0 5n 100p 100p 195n 1)

* sink ibias through a kit NMOS mirror
vbias_supply bias_supply 0 {supply}
ireference bias_supply reference 100u
XMsink_diode reference reference 0 0 sg13_lv_nmos w=20u l=2u ng=4
XMsink ibias reference 0 0 sg13_lv_nmos w=20u l=2u ng=4

* drive the inputs differentially, 50 ohm a side
* The source floats like a tightly coupled IF transformer secondary whose
* centre tap is fed through a resistor, so the inputs take their DC level from
* vcs only. Ccentre at 1 fF leaves the centre floating; the AC loop also sets
* it to 10 pF to drive the pins symmetrically. The sine runs from 120 ns to
* 180 ns only, so that it disturbs neither the wake-up nor the power-down.
Bsine_p sine_p centre V = amplitude*sin(2*pi*drive_frequency*time)*(time >= 120n)*(time < 180n)
Bsine_n centre sine_n V = amplitude*sin(2*pi*drive_frequency*time)*(time >= 120n)*(time < 180n)
vac_p source_p sine_p dc 0 ac 0.5
vac_n sine_n source_n dc 0 ac 0.5
Ccentre centre 0 1f
rsource_p source_p in_p 50
rsource_n source_n in_n 50

* feed the coil centre tap from vcs
XRfeed_p vcs in_p 0 rppd w=0.5e-6 l=8e-6 m=1 b=0
XRfeed_n vcs in_n 0 rppd w=0.5e-6 l=8e-6 m=1 b=0

* sense the pin currents
vprobe_p in_p pin_p 0
vprobe_n in_n pin_n 0

* load the output
rload out 0 50

X1 vdd 0 pin_p pin_n out vcs ibias bias_en bias_en_n dufband_ifbuf

.control
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
set noaskquit

echo "ifbuf: operating point, enabled"
op
let supply_voltage = v(vdd)
set supply_text = "$&supply_voltage"
let stack_current = @n.x1.xmfollower.nsg13_lv_nmos[ids]
let ibias_current = @n.xmsink.nsg13_lv_nmos[ids]
let supply_current = -i(vdd)
let ratio = stack_current/ibias_current
echo "  stack current        $&stack_current A"
echo "  ibias current        $&ibias_current A"
echo "  stack/ibias ratio    $&ratio"
echo "  cell supply current  $&supply_current A"
echo "  vcs                  $&v(vcs) V"
echo "  stack output         $&v(x1.stack_out) V"
echo "  replica mid          $&v(x1.replica_mid) V"
echo "  ibias pin            $&v(ibias) V"

* print the saturation margins
foreach device xmfollower xmcommon_source xmreplica_follower xmreplica_common_source
  let vds = @n.x1.{$device}.nsg13_lv_nmos[vds]
  let vdsat = @n.x1.{$device}.nsg13_lv_nmos[vdss]
  let margin = vds - vdsat
  echo "  $device: vds $&vds, vdsat $&vdsat, margin $&margin V"
end
let vds = @n.x1.xmmirror.nsg13_lv_pmos[vds]
let vdsat = @n.x1.xmmirror.nsg13_lv_pmos[vdss]
let margin = vds - vdsat
echo "  xmmirror: vds $&vds, vdsat $&vdsat, margin $&margin V"

* check the stack devices only
* The replica follower leaves saturation at high supply by design: it then
* only passes the replica current, and the stack current rises a few percent.
let follower_margin = @n.x1.xmfollower.nsg13_lv_nmos[vds] - @n.x1.xmfollower.nsg13_lv_nmos[vdss]
let source_margin = @n.x1.xmcommon_source.nsg13_lv_nmos[vds] - @n.x1.xmcommon_source.nsg13_lv_nmos[vdss]
if follower_margin < 0.1
  echo "  FAIL Mfollower margin below 0.1 V"
end
if source_margin < 0.1
  echo "  FAIL Mcommon_source margin below 0.1 V"
end

* sweep with the centre floating, then grounded
foreach centre_cap 1e-15 10e-12
  alter ccentre = $centre_cap
  if $centre_cap > 1e-12
    echo "ifbuf: AC, 7 to 9 GHz, centre grounded"
  else
    echo "ifbuf: AC, 7 to 9 GHz, centre floating"
  end
  ac lin 41 7g 9g
  let input_diff = v(pin_p) - v(pin_n)
  let gain = mag(v(out)/input_diff)
  let gain_db = db(v(out)/input_diff)
  * The probe currents flow into the cell pins.
  let c_in_p = imag(i(vprobe_p)/v(pin_p))/(2*pi*frequency)
  let c_in_n = imag(i(vprobe_n)/v(pin_n))/(2*pi*frequency)
  let c_in_diff = imag((i(vprobe_p) - i(vprobe_n))/(2*input_diff))/(2*pi*frequency)
  let swing_ratio = mag(v(pin_p)/v(pin_n))
  meas ac gain_8g find gain at=8g
  meas ac gain_db_8g find gain_db at=8g
  meas ac gain_db_max max gain_db
  meas ac gain_db_min min gain_db
  meas ac c_in_p_8g find c_in_p at=8g
  meas ac c_in_n_8g find c_in_n at=8g
  meas ac c_in_diff_8g find c_in_diff at=8g
  meas ac swing_ratio_8g find swing_ratio at=8g
  let flatness = gain_db_max - gain_db_min
  echo "  gain at 8 GHz        $&gain_8g V/V"
  echo "  gain at 8 GHz        $&gain_db_8g dB"
  echo "  flatness 7 to 9 GHz  $&flatness dB"
  echo "  C in_p at 8 GHz      $&c_in_p_8g F"
  echo "  C in_n at 8 GHz      $&c_in_n_8g F"
  echo "  C differential       $&c_in_diff_8g F"
  echo "  in_p/in_n swing      $&swing_ratio_8g"
  if gain_8g < 0.5
    echo "  FAIL gain below 0.5 V/V"
  end
  if flatness > 0.3
    echo "  FAIL flatness above 0.3 dB"
  end
end
alter ccentre = 1f

echo "ifbuf: transient, wake-up, 8 GHz drive, power-down"
tran 4p 300n 0 4p
* time the wake-up on the cell supply current
let supply_tran = -i(vdd)
meas tran supply_final find supply_tran at=115n
let settle_error = abs(supply_tran/supply_final - 1)
meas tran settled when settle_error=0.02 fall=last from=5n to=115n
let wake_time = settled - 5n
* measure the gain at 8 GHz
let diff_tran = v(pin_p) - v(pin_n)
meas tran out_pp pp v(out) from=170n to=180n
meas tran in_pp pp diff_tran from=170n to=180n
* measure the off current
meas tran off_current avg supply_tran from=290n to=300n
let gain_tran = out_pp/in_pp
echo "  wake-up to 2 %       $&wake_time s (cell supply current)"
echo "  gain at 8 GHz        $&gain_tran V/V (transient, $&in_pp V pp)"
echo "  off current at end   $&off_current A"

echo "ifbuf: operating point, disabled"
* disable the cell
alter vbias_en dc = 0
alter vbias_en_n dc = $supply_text
op
let off_dc = -i(vdd)
echo "  off current, DC      $&off_dc A"
if off_dc > 1u
  echo "  FAIL off current above 1 uA"
end
echo "ifbuf: done"
.endc

.end
