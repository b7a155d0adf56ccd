dufband-mixer input match

.param rf_ghz={range_hi ? 40.25 : 26.875}
.include spice/coils.spice
.include spice/dufband_core.spice
.include spice/dufband_mixer.spice
.include benches/reference.spice
.include benches/fixture.spice
.include benches/trim.spice

* sweep the selected range with the LO pins at their DC bias
* The source is 2 V differential behind 100 ohm, so S11 is the port voltage less one.
.control
alterparam lo_on=0
alterparam rf_ac=1
reset
if $&range_hi_bench gt 0.5
  ac lin 66 37e9 43.5e9
else
  ac lin 53 24.25e9 29.5e9
end
let s11 = (v(rf_p)-v(rf_n)) - 1
let s11_db_f = db(mag(s11))
let worst = vecmax(s11_db_f)
echo "s11_db = $&worst"

* keep the sweep for the datasheet plot
wrdata s11.txt s11_db_f
.endc
.end
