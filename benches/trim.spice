* RF and IF trim
*
* Runs first in every whole-macro deck. It leaves rf_code and if_code altered
* to the chosen codes and writes the chosen codes' sweeps for the post script.
* The code sources are altered in place rather than reloaded, so each code's
* operating point starts from the last one. A fresh start failed to converge
* for one code at ff and 85 C.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* pick the RF code with the largest secondary swing at the test frequency
* At one frequency the quad's input admittance is the same for every code, so
* the largest swing across the secondary is the largest current into the quad.
* The swing has one maximum over the codes, because each code adds capacitance
* to both banks, so the search halves the codes on the slope between two
* neighbours: eight operating points where a sweep of all codes takes sixteen.
set rf_low = 0
set rf_high = 15
alterparam rf_ac=1
alterparam inj=0
reset
while $rf_low < $rf_high
  let middle = floor(($rf_low + $rf_high) / 2)
  let above = middle + 1
  set pair_best = -1
  set pair_swing = -1
  foreach code $&middle $&above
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
    if swing gt $pair_swing
      set pair_swing = "$&swing"
      set pair_best = $code
    end
    destroy all
  end
  if $pair_best eq $&middle
    set rf_high = "$&middle"
  else
    set rf_low = "$&above"
  end
end
set rf_best = $rf_low
echo "rf_code = $rf_best"

* sweep the chosen RF code for its peaks
alterparam rf_code=$rf_best
reset
ac lin 181 15e9 60e9
let rf_swing = mag(v(xdut.rf_sec_p)-v(xdut.rf_sec_n))
wrdata rf_trim.txt rf_swing
destroy all

* pick the IF code whose 1 dB band has its middle nearest 8 GHz
* The middle falls as the code rises, so its distance from 8 GHz has one
* minimum over the codes, and the same search finds it.
set if_low = 0
set if_high = 15
alterparam rf_ac=0
alterparam inj=1
reset
while $if_low < $if_high
  let middle = floor(($if_low + $if_high) / 2)
  let above = middle + 1
  set pair_best = -1
  set pair_score = -1e30
  foreach code $&middle $&above
    let level0 = vdd_bench*($code - 2*floor($code/2))
    let level1 = vdd_bench*(floor($code/2) - 2*floor($code/4))
    let level2 = vdd_bench*(floor($code/4) - 2*floor($code/8))
    let level3 = vdd_bench*floor($code/8)
    alter vif0 dc = $&level0
    alter vif1 dc = $&level1
    alter vif2 dc = $&level2
    alter vif3 dc = $&level3
    ac lin 81 6e9 10e9
    let response = db(mag(v(if_out)))
    let inband = response ge (vecmax(response) - 1)
    let centre = real(mean(inband * frequency) / mean(inband))
    let score = -abs(centre - 8e9)
    if score gt $pair_score
      set pair_score = "$&score"
      set pair_best = $code
    end
    destroy all
  end
  if $pair_best eq $&middle
    set if_high = "$&middle"
  else
    set if_low = "$&above"
  end
end
set if_best = $if_low
echo "if_code = $if_best"

* sweep the chosen IF code for its shape
alterparam if_code=$if_best
reset
ac lin 161 4e9 12e9
let if_response = db(mag(v(if_out)))
wrdata if_trim.txt if_response
destroy all

* open the injection and return to the stimulus
alterparam inj=0
alterparam rinj=1e12
alterparam rf_ac=0
.endc
