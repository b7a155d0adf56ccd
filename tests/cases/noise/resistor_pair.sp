* Noise of two resistors in parallel
*
* 1 kohm at the top level and 3 kohm in a subcircuit, both from node a to
* ground, at 27 C. The output density is 4 k T 750 ohm; the 1 kohm resistor
* gives three quarters of it and the 3 kohm resistor one quarter.

.subckt load n
r2 n 0 3k
.ends load

itest 0 a dc 0 ac 1
r1 a 0 1k
xload a load
.temp 27

.control
set sqrnoise
set filetype=ascii
noise v(a) itest lin 2 1e6 2e6 1
setplot noise1
write resistor_pair.txt
.endc
.end
