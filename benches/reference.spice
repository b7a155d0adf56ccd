* Bench reference current
*
* 100 uA out of node iref_bench, from a PMOS mirror of kit devices on the
* bench's own 1.2 V rail, so the reference has a real output impedance and
* compliance and its current is not counted in the macro's supply.

vbench bench_rail 0 1.2
iset ref_diode 0 100u
xbench_p1 ref_diode ref_diode bench_rail bench_rail sg13_lv_pmos w=8u l=1u ng=2 m=1
+ as=1.84e-12 ad=1.52e-12 ps=10.36e-6 pd=8.76e-6
xbench_p2 iref_bench ref_diode bench_rail bench_rail sg13_lv_pmos w=8u l=1u ng=2 m=1
+ as=1.84e-12 ad=1.52e-12 ps=10.36e-6 pd=8.76e-6
