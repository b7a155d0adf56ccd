* Bench reference current
*
* 100 uA out of node iref_bench from a wide-swing cascode PMOS mirror of kit
* devices on the bench's own 1.2 V rail, so the reference has a real output
* impedance and compliance and its current is not counted in the macro's
* supply. The resistor sets the mirror's drains at about 0.2 V below the rail
* and the cascodes hold the output's drain there too, so the copy is exact
* over the pin's range.

vbench bench_rail 0 1.2
iset bench_low 0 100u

* hold both mirror drains at one voltage
rbench bench_high bench_low 2k
xbench_p1 bench_ref bench_high bench_rail bench_rail sg13_lv_pmos w=40u l=2u ng=4 m=1
+ as=8.2e-12 ad=6.8e-12 ps=48.4e-6 pd=40.6e-6
xbench_p3 bench_high bench_low bench_ref bench_rail sg13_lv_pmos w=40u l=0.5u ng=4 m=1
+ as=8.2e-12 ad=6.8e-12 ps=48.4e-6 pd=40.6e-6

* copy into the pin
xbench_p2 bench_copy bench_high bench_rail bench_rail sg13_lv_pmos w=40u l=2u ng=4 m=1
+ as=8.2e-12 ad=6.8e-12 ps=48.4e-6 pd=40.6e-6
xbench_p4 iref_bench bench_low bench_copy bench_rail sg13_lv_pmos w=40u l=0.5u ng=4 m=1
+ as=8.2e-12 ad=6.8e-12 ps=48.4e-6 pd=40.6e-6
