v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -100 100 100 {}
B 5 -102.5 -82 -97.5 -77 {name=pri_p dir=inout}
L 7 -120 -80 -100 -80 {}
T {pri_p} -95 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62 -97.5 -57 {name=pri_n dir=inout}
L 7 -120 -60 -100 -60 {}
T {pri_n} -95 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42 -97.5 -37 {name=sec_p dir=inout}
L 7 -120 -40 -100 -40 {}
T {sec_p} -95 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22 -97.5 -17 {name=sec_n dir=inout}
L 7 -120 -20 -100 -20 {}
T {sec_n} -95 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2 -97.5 2 {name=sw0 dir=in}
L 7 -120 0 -100 0 {}
T {sw0} -95 -6 0 0 0.2 0.2 {}
B 5 -102.5 17 -97.5 22 {name=sw1 dir=in}
L 7 -120 20 -100 20 {}
T {sw1} -95 14 0 0 0.2 0.2 {}
B 5 -102.5 37 -97.5 42 {name=sw2 dir=in}
L 7 -120 40 -100 40 {}
T {sw2} -95 34 0 0 0.2 0.2 {}
B 5 -102.5 57 -97.5 62 {name=sw3 dir=in}
L 7 -120 60 -100 60 {}
T {sw3} -95 54 0 0 0.2 0.2 {}
B 5 -102.5 77 -97.5 82 {name=vss dir=inout}
L 7 -120 80 -100 80 {}
T {vss} -95 74 0 0 0.2 0.2 {}
T {@symname} -60 -120 0 0 0.3 0.3 {}
T {@name} -60 105 0 0 0.3 0.3 {}
