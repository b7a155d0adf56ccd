* dufband_ifarray bank capacitance and Q
*
* Measures each winding's bank alone by its port admittance Y = I/V, with a
* differential AC source across the winding and the other winding held at AC
* ground. In the mixer the bank's next stage is xfmr_if and the IF buffer;
* this port impedance method leaves them out on purpose, because the ratio
* and Q rows define the bank alone. Parasitics of the drawn bank are included.
* The IF array only centres the IF response on 8 GHz, so every figure is read
* at 8 GHz.
*
*   C = Im(Y) / (2 pi f)      Q = Im(Y) / Re(Y)
*
* figure      definition
*   ratio_pri   C(code 15) / C(code 0), primary, 8 GHz
*   ratio_sec   C(code 15) / C(code 0), secondary, 8 GHz
*   q_min       least Q of both banks at code 15, 8 GHz
*
* Four copies of the bank run in one AC sweep: primary and secondary
* driven, each at code 0 and code 15.

.param rail={vdd}

* supply and code levels
vsupply vdd 0 {rail}
vcode_low code_low 0 0
vcode_high code_high 0 {rail}

* drive the primary, code 0
vpri0_cm pri0_cm 0 {rail}
vpri0_p pri0_p pri0_cm dc 0 ac 0.5
vpri0_n pri0_cm pri0_n dc 0 ac 0.5
xpri0 pri0_p pri0_n pri0_sp pri0_sn pri0_c0 pri0_c1 pri0_c2 pri0_c3 0 dufband_ifarray
vpri0_sp pri0_sp 0 {rail}
vpri0_sn pri0_sn 0 {rail}
rpri0_c0 code_low pri0_c0 1k
rpri0_c1 code_low pri0_c1 1k
rpri0_c2 code_low pri0_c2 1k
rpri0_c3 code_low pri0_c3 1k

* drive the primary, code 15
vpri15_cm pri15_cm 0 {rail}
vpri15_p pri15_p pri15_cm dc 0 ac 0.5
vpri15_n pri15_cm pri15_n dc 0 ac 0.5
xpri15 pri15_p pri15_n pri15_sp pri15_sn pri15_c0 pri15_c1 pri15_c2 pri15_c3 0 dufband_ifarray
vpri15_sp pri15_sp 0 {rail}
vpri15_sn pri15_sn 0 {rail}
rpri15_c0 code_high pri15_c0 1k
rpri15_c1 code_high pri15_c1 1k
rpri15_c2 code_high pri15_c2 1k
rpri15_c3 code_high pri15_c3 1k

* drive the secondary, code 0
vsec0_cm sec0_cm 0 {rail}
vsec0_p sec0_p sec0_cm dc 0 ac 0.5
vsec0_n sec0_cm sec0_n dc 0 ac 0.5
xsec0 sec0_pp sec0_pn sec0_p sec0_n sec0_c0 sec0_c1 sec0_c2 sec0_c3 0 dufband_ifarray
vsec0_pp sec0_pp 0 {rail}
vsec0_pn sec0_pn 0 {rail}
rsec0_c0 code_low sec0_c0 1k
rsec0_c1 code_low sec0_c1 1k
rsec0_c2 code_low sec0_c2 1k
rsec0_c3 code_low sec0_c3 1k

* drive the secondary, code 15
vsec15_cm sec15_cm 0 {rail}
vsec15_p sec15_p sec15_cm dc 0 ac 0.5
vsec15_n sec15_cm sec15_n dc 0 ac 0.5
xsec15 sec15_pp sec15_pn sec15_p sec15_n sec15_c0 sec15_c1 sec15_c2 sec15_c3 0 dufband_ifarray
vsec15_pp sec15_pp 0 {rail}
vsec15_pn sec15_pn 0 {rail}
rsec15_c0 code_high sec15_c0 1k
rsec15_c1 code_high sec15_c1 1k
rsec15_c2 code_high sec15_c2 1k
rsec15_c3 code_high sec15_c3 1k

.control
set num_threads=1
echo "ifarray_bank: AC sweep 6 to 10 GHz"
ac lin 9 6e9 10e9

* take the port admittances
* Each half source carries the differential current; the current into the
* bank at the p side is minus the p source's branch current.
let y_pri0 = (-i(vpri0_p) - i(vpri0_n)) / 2
let y_pri15 = (-i(vpri15_p) - i(vpri15_n)) / 2
let y_sec0 = (-i(vsec0_p) - i(vsec0_n)) / 2
let y_sec15 = (-i(vsec15_p) - i(vsec15_n)) / 2
let w = 2 * pi * frequency

* read capacitance and Q at 8 GHz
let c_pri0 = imag(y_pri0) / real(w)
let c_pri15 = imag(y_pri15) / real(w)
let c_sec0 = imag(y_sec0) / real(w)
let c_sec15 = imag(y_sec15) / real(w)
let q_pri15 = imag(y_pri15) / real(y_pri15)
let q_sec15 = imag(y_sec15) / real(y_sec15)
let centre = 4
let f_centre = frequency[centre]
let c_pri0_8 = c_pri0[centre]
let c_pri15_8 = c_pri15[centre]
let c_sec0_8 = c_sec0[centre]
let c_sec15_8 = c_sec15[centre]
let q_pri15_8 = q_pri15[centre]
let q_sec15_8 = q_sec15[centre]
echo "at $&f_centre Hz"
echo "primary   C $&c_pri0_8 F at code 0, $&c_pri15_8 F at code 15, Q $&q_pri15_8"
echo "secondary C $&c_sec0_8 F at code 0, $&c_sec15_8 F at code 15, Q $&q_sec15_8"

* print the figures
let ratio_pri = c_pri15_8 / c_pri0_8
let ratio_sec = c_sec15_8 / c_sec0_8
let q_min = min(q_pri15_8, q_sec15_8)
print ratio_pri
print ratio_sec
print q_min
.endc
.end
