* Two-pole loop for the loop-gain measurement
*
* An inverting gain of 1000 with a pole at 1 MHz drives, through 1 kohm of
* output resistance, a 159.155 fF load, which puts the second pole at 1 GHz:
* T = 1000 / ((1 + s / 2 pi 1 MHz) (1 + s / 2 pi 1 GHz)). The loop is broken
* between the driver's output (driver) and the load (load) with a series
* voltage and a shunt current, as in benches/tail_loop.sp.

.param series=1

* drive the loop: inverting gain, first pole, buffer
eamplifier amplified 0 load 0 -1000
rpole amplified pole 1k
cpole pole 0 159.155p
ebuffer buffered 0 pole 0 1
routput buffered driver 1k

* load the break
cload load 0 159.155f

* break the loop at the load
vbreak load driver dc 0 ac {series}
iinject 0 load dc 0 ac {1-series}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* inject the series voltage
ac dec 20 1k 20g
let loop_voltage = v(load)
let loop_current = i(vbreak)
wrdata two_pole_series.txt loop_voltage loop_current

* inject the shunt current
alterparam series=0
reset
ac dec 20 1k 20g
let loop_voltage = v(load)
let loop_current = i(vbreak)
wrdata two_pole_shunt.txt loop_voltage loop_current
.endc
.end
