v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -200 130 -200 {}
L 4 -130 200 130 200 {}
L 4 -130 -200 -130 200 {}
L 4 130 -200 130 200 {}
T {@symname} -60 -220 0 0 0.3 0.3 {}
T {@name} 135 -220 0 0 0.2 0.2 {}
B 5 -152.5 -162.5 -147.5 -157.5 {name=vdd dir=inout}
L 4 -150 -160 -130 -160 {}
T {vdd} -125 -166 0 0 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=vss dir=inout}
L 4 -150 -80 -130 -80 {}
T {vss} -125 -86 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=iref dir=inout}
L 4 -150 0 -130 0 {}
T {iref} -125 -6 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=bias_en dir=in}
L 4 -150 80 -130 80 {}
T {bias_en} -125 74 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=bias_en_n dir=in}
L 4 -150 160 -130 160 {}
T {bias_en_n} -125 154 0 0 0.2 0.2 {}
B 5 147.5 -162.5 152.5 -157.5 {name=vb_gm dir=out}
L 4 130 -160 150 -160 {}
T {vb_gm} 125 -166 0 1 0.2 0.2 {}
B 5 147.5 -82.5 152.5 -77.5 {name=vb_quad dir=out}
L 4 130 -80 150 -80 {}
T {vb_quad} 125 -86 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=vg_tail dir=out}
L 4 130 0 150 0 {}
T {vg_tail} 125 -6 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=vg_loop dir=out}
L 4 130 40 150 40 {}
T {vg_loop} 125 34 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=tail_sense dir=inout}
L 4 130 80 150 80 {}
T {tail_sense} 125 74 0 1 0.2 0.2 {}
B 5 147.5 117.5 152.5 122.5 {name=ibuf dir=inout}
L 4 130 120 150 120 {}
T {ibuf} 125 114 0 1 0.2 0.2 {}
