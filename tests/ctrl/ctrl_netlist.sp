* dufband control netlist check
*
* Drives the synthesised control netlist (build/ctrl/dufband_ctrl.spice) at
* the typical corner through six input vectors and checks that every output
* settles within 10 % of the right rail by the end of its vector. Build the
* netlist first, then run from the repository root:
*
*   ngspice -b tests/ctrl/ctrl_netlist.sp
*
* The run exits with status 1 when a vector fails.
*
* vector  en  range  rf_code  if_code  what it shows
*   1      0    1      1111     1111   every output off with all-ones codes
*   2      1    0      1010     0101   low band, first code pattern
*   3      1    1      0101     1010   high band, second code pattern
*   4      0    0      1111     1111   band_low off while disabled
*   5      1    0      1111     1111   every switch on
*   6      1    1      0000     0000   every switch off while enabled

.param supply=1.2 slot=20n edge=50p
.csparam slot={slot}
.options noinit

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../build/ctrl/dufband_ctrl.spice

* input bit: one level per vector, 50 ps edges, 1 kohm source
.subckt stimulus out l1=0 l2=0 l3=0 l4=0 l5=0 l6=0
vlevel level 0 pwl(0 {l1*supply} {1*slot} {l1*supply}
+ {1*slot+edge} {l2*supply} {2*slot} {l2*supply}
+ {2*slot+edge} {l3*supply} {3*slot} {l3*supply}
+ {3*slot+edge} {l4*supply} {4*slot} {l4*supply}
+ {4*slot+edge} {l5*supply} {5*slot} {l5*supply}
+ {5*slot+edge} {l6*supply} {6*slot} {l6*supply})
rsource level out 1k
.ends stimulus

* supply
vvdd vdd 0 {supply}

* inputs                    vector 1    2    3    4    5    6
xen       en       stimulus l1=0 l2=1 l3=1 l4=0 l5=1 l6=1
xrange    range    stimulus l1=1 l2=0 l3=1 l4=0 l5=0 l6=1
xrf_code3 rf_code3 stimulus l1=1 l2=1 l3=0 l4=1 l5=1 l6=0
xrf_code2 rf_code2 stimulus l1=1 l2=0 l3=1 l4=1 l5=1 l6=0
xrf_code1 rf_code1 stimulus l1=1 l2=1 l3=0 l4=1 l5=1 l6=0
xrf_code0 rf_code0 stimulus l1=1 l2=0 l3=1 l4=1 l5=1 l6=0
xif_code3 if_code3 stimulus l1=1 l2=0 l3=1 l4=1 l5=1 l6=0
xif_code2 if_code2 stimulus l1=1 l2=1 l3=0 l4=1 l5=1 l6=0
xif_code1 if_code1 stimulus l1=1 l2=0 l3=1 l4=1 l5=1 l6=0
xif_code0 if_code0 stimulus l1=1 l2=1 l3=0 l4=1 l5=1 l6=0

* control logic
xctrl en range rf_code0 rf_code1 rf_code2 rf_code3 if_code0 if_code1 if_code2 if_code3
+ band_low rf_sw0 rf_sw1 rf_sw2 rf_sw3 if_sw0 if_sw1 if_sw2 if_sw3 bias_en bias_en_n
+ vdd 0 dufband_ctrl

* switch gate loads, heaviest on rf_sw
cband_low  band_low  0 1p
crf_sw0    rf_sw0    0 3p
crf_sw1    rf_sw1    0 3p
crf_sw2    rf_sw2    0 3p
crf_sw3    rf_sw3    0 3p
cif_sw0    if_sw0    0 1p
cif_sw1    if_sw1    0 1p
cif_sw2    if_sw2    0 1p
cif_sw3    if_sw3    0 1p
cbias_en   bias_en   0 1p
cbias_en_n bias_en_n 0 1p

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
set num_threads=1

* run all vectors in one transient
let stop = 6*slot
echo "ctrl_netlist: transient over 6 vectors of $&slot s"
tran 100p $&stop
linearize

* stop when the transient gave no data
let ran = 0
let ran = length(time) gt 1
if ran eq 0
  echo "ctrl_netlist: transient failed"
  echo "ctrl_netlist: 0 passed, 6 failed"
  quit 1
end

* set rail limits
let supply = v(vdd)[0]
let half = supply/2
let high = 0.9*supply
let low = 0.1*supply
let passed = 0
let failed = 0

foreach vector 1 2 3 4 5 6
  * read inputs just before the next vector starts
  let index = floor(($vector*slot - 100p)/(time[1] - time[0]))
  let en_bit = v(en)[index] gt half
  let range_bit = v(range)[index] gt half
  set rf_code = ""
  set if_code = ""
  foreach bit 3 2 1 0
    let rf_bit = v(rf_code$bit)[index] gt half
    let if_bit = v(if_code$bit)[index] gt half
    set rf_code = "$rf_code$&rf_bit"
    set if_code = "$if_code$&if_bit"
    let want_rf_sw$bit = en_bit & rf_bit
    let want_if_sw$bit = en_bit & if_bit
  end
  let want_band_low = en_bit & not range_bit
  let want_bias_en = en_bit
  let want_bias_en_n = not en_bit

  * check every output against its rail
  * A read that fails leaves got at half the supply, which fails both limits.
  let errors = 0
  set report = ""
  foreach output band_low rf_sw0 rf_sw1 rf_sw2 rf_sw3 if_sw0 if_sw1 if_sw2 if_sw3 bias_en bias_en_n
    let got = half
    let got = v($output)[index]
    let want = want_$output
    if (want & (got lt high)) | (not want & (got gt low))
      let errors = errors + 1
      set report = "$report $output=$&got"
    end
  end

  * report vector
  set inputs = "en $&en_bit range $&range_bit rf_code $rf_code if_code $if_code"
  if errors eq 0
    let passed = passed + 1
    echo "ctrl_netlist: vector $vector ($inputs) pass"
  else
    let failed = failed + 1
    echo "ctrl_netlist: vector $vector ($inputs) FAIL:$report"
  end
end

echo "ctrl_netlist: $&passed passed, $&failed failed"
if failed gt 0
  quit 1
end
quit 0
.endc

.end
