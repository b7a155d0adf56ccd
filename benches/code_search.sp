dufband-mixer RF code search against a full sweep

.include spice/coils.spice
.include spice/dufband_core.spice
.include spice/dufband_mixer.spice
.param range_hi={rf_ghz > 33 ? 1 : 0}
.include benches/reference.spice
.include benches/fixture.spice
.include benches/trim.spice

.options method=gear reltol=1e-4

* sweep all sixteen RF codes at the test frequency
* The trim above has left rf_best set to the code that its search chose. The
* codes are altered in place, as in the trim, so each operating point starts
* from the last one.
.control
alterparam rf_ac=1
alterparam inj=0
reset
set sweep_best = -1
set sweep_swing = -1
set search_swing = -1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level0 = vdd_bench*($code - 2*floor($code/2))
  let level1 = vdd_bench*(floor($code/2) - 2*floor($code/4))
  let level2 = vdd_bench*(floor($code/4) - 2*floor($code/8))
  let level3 = vdd_bench*floor($code/8)
  alter vrf0 dc = $&level0
  alter vrf1 dc = $&level1
  alter vrf2 dc = $&level2
  alter vrf3 dc = $&level3
  ac lin 1 $&rf_hz $&rf_hz
  let swing = mag(v(xdut.rf_sec_p)-v(xdut.rf_sec_n))
  echo "code_search: code $code swing $&swing"
  if swing gt $sweep_swing
    set sweep_swing = "$&swing"
    set sweep_best = $code
  end
  if $code eq $rf_best
    set search_swing = "$&swing"
  end
  destroy all
end

* report both codes and the swing that the search gives up
let search_loss = 20*log10($sweep_swing/$search_swing)
echo "rf_code_sweep = $sweep_best"
echo "search_loss_db = $&search_loss"
.endc
.end
