v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -110 100 110 {}
B 5 -102.5 -92 -97.5 -87 {name=sec_p dir=inout}
L 7 -120 -90 -100 -90 {}
T {sec_p} -95 -96 0 0 0.2 0.2 {}
B 5 -102.5 -72 -97.5 -67 {name=sec_n dir=inout}
L 7 -120 -70 -100 -70 {}
T {sec_n} -95 -76 0 0 0.2 0.2 {}
B 5 -102.5 -52 -97.5 -47 {name=tail dir=inout}
L 7 -120 -50 -100 -50 {}
T {tail} -95 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32 -97.5 -27 {name=lo_p dir=in}
L 7 -120 -30 -100 -30 {}
T {lo_p} -95 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12 -97.5 -7 {name=lo_n dir=in}
L 7 -120 -10 -100 -10 {}
T {lo_n} -95 -16 0 0 0.2 0.2 {}
B 5 -102.5 7 -97.5 12 {name=if_p dir=out}
L 7 -120 10 -100 10 {}
T {if_p} -95 4 0 0 0.2 0.2 {}
B 5 -102.5 27 -97.5 32 {name=if_n dir=out}
L 7 -120 30 -100 30 {}
T {if_n} -95 24 0 0 0.2 0.2 {}
B 5 -102.5 47 -97.5 52 {name=vb_quad dir=in}
L 7 -120 50 -100 50 {}
T {vb_quad} -95 44 0 0 0.2 0.2 {}
B 5 -102.5 67 -97.5 72 {name=vg_tail dir=in}
L 7 -120 70 -100 70 {}
T {vg_tail} -95 64 0 0 0.2 0.2 {}
B 5 97.5 67 102.5 72 {name=vg_loop dir=in}
L 7 100 70 120 70 {}
T {vg_loop} 95 64 0 1 0.2 0.2 {}
B 5 97.5 87 102.5 92 {name=tail_sense dir=inout}
L 7 100 90 120 90 {}
T {tail_sense} 95 84 0 1 0.2 0.2 {}
B 5 -102.5 87 -97.5 92 {name=vss dir=inout}
L 7 -120 90 -100 90 {}
T {vss} -95 84 0 0 0.2 0.2 {}
T {@symname} -60 -130 0 0 0.3 0.3 {}
T {@name} -60 115 0 0 0.3 0.3 {}
