v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IF arrays on both windings} -400 -520 0 0 0.5 0.5 {}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=pri_p}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=pri_n}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=sec_p}
C {iopin.sym} -400 -320 0 0 {name=p4 lab=sec_n}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=sw0}
C {ipin.sym} -400 -280 0 0 {name=p6 lab=sw1}
C {ipin.sym} -400 -260 0 0 {name=p7 lab=sw2}
C {ipin.sym} -400 -240 0 0 {name=p8 lab=sw3}
C {iopin.sym} -400 -220 0 0 {name=p9 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cpri0a model=cap_cmim spiceprefix=X m=1 w=2.99u l=2.99u}
C {lab_pin.sym} 0 -30 0 0 {name=l11 lab=pri_p}
C {lab_pin.sym} 0 30 0 0 {name=l12 lab=a_pri0}
T {13 fF a side, bit 0} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=Cpri0b model=cap_cmim spiceprefix=X m=1 w=2.99u l=2.99u}
C {lab_pin.sym} 260 -30 0 0 {name=l15 lab=pri_n}
C {lab_pin.sym} 260 30 0 0 {name=l16 lab=b_pri0}
T {13 fF a side, bit 0} 300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=Mpri0 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 540 -30 0 1 {name=l19 lab=a_pri0}
C {lab_pin.sym} 500 0 0 0 {name=l20 lab=sw0}
C {lab_pin.sym} 540 30 0 1 {name=l21 lab=b_pri0}
C {lab_pin.sym} 540 0 0 1 {name=l22 lab=vss}
T {2u: Q above 20 at 8 GHz} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=Rpri0a model=rppd spiceprefix=X m=1 b=0 w=0.5u l=20u body=vss}
C {lab_pin.sym} 780 -30 0 0 {name=l25 lab=a_pri0}
C {lab_pin.sym} 780 30 0 0 {name=l26 lab=vss}
T {10 k: holds the off switch at vss} 820 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=Rpri0b model=rppd spiceprefix=X m=1 b=0 w=0.5u l=20u body=vss}
C {lab_pin.sym} 1040 -30 0 0 {name=l29 lab=b_pri0}
C {lab_pin.sym} 1040 30 0 0 {name=l30 lab=vss}
T {10 k: holds the off switch at vss} 1080 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=Cpri1a model=cap_cmim spiceprefix=X m=1 w=4.23u l=4.23u}
C {lab_pin.sym} 1300 -30 0 0 {name=l33 lab=pri_p}
C {lab_pin.sym} 1300 30 0 0 {name=l34 lab=a_pri1}
T {27 fF a side, bit 1} 1340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=Cpri1b model=cap_cmim spiceprefix=X m=1 w=4.23u l=4.23u}
C {lab_pin.sym} 0 230 0 0 {name=l37 lab=pri_n}
C {lab_pin.sym} 0 290 0 0 {name=l38 lab=b_pri1}
T {27 fF a side, bit 1} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 260 0 0 {name=Mpri1 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 280 230 0 1 {name=l41 lab=a_pri1}
C {lab_pin.sym} 240 260 0 0 {name=l42 lab=sw1}
C {lab_pin.sym} 280 290 0 1 {name=l43 lab=b_pri1}
C {lab_pin.sym} 280 260 0 1 {name=l44 lab=vss}
T {4u: Q above 20 at 8 GHz} 300 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 260 0 0 {name=Rpri1a model=rppd spiceprefix=X m=1 b=0 w=0.5u l=20u body=vss}
C {lab_pin.sym} 520 230 0 0 {name=l47 lab=a_pri1}
C {lab_pin.sym} 520 290 0 0 {name=l48 lab=vss}
T {10 k: holds the off switch at vss} 560 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 260 0 0 {name=Rpri1b model=rppd spiceprefix=X m=1 b=0 w=0.5u l=20u body=vss}
C {lab_pin.sym} 780 230 0 0 {name=l51 lab=b_pri1}
C {lab_pin.sym} 780 290 0 0 {name=l52 lab=vss}
T {10 k: holds the off switch at vss} 820 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 260 0 0 {name=Cpri2a model=cap_cmim spiceprefix=X m=1 w=5.98u l=5.98u}
C {lab_pin.sym} 1040 230 0 0 {name=l55 lab=pri_p}
C {lab_pin.sym} 1040 290 0 0 {name=l56 lab=a_pri2}
T {54 fF a side, bit 2} 1080 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 260 0 0 {name=Cpri2b model=cap_cmim spiceprefix=X m=1 w=5.98u l=5.98u}
C {lab_pin.sym} 1300 230 0 0 {name=l59 lab=pri_n}
C {lab_pin.sym} 1300 290 0 0 {name=l60 lab=b_pri2}
T {54 fF a side, bit 2} 1340 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=Mpri2 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72e-12 ad=1.52e-12 ps=1.736e-05 pd=8.76e-06}
C {lab_pin.sym} 20 490 0 1 {name=l63 lab=a_pri2}
C {lab_pin.sym} -20 520 0 0 {name=l64 lab=sw2}
C {lab_pin.sym} 20 550 0 1 {name=l65 lab=b_pri2}
C {lab_pin.sym} 20 520 0 1 {name=l66 lab=vss}
T {8u: Q above 20 at 8 GHz} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 520 0 0 {name=Rpri2a model=rppd spiceprefix=X m=1 b=0 w=0.5u l=20u body=vss}
C {lab_pin.sym} 260 490 0 0 {name=l69 lab=a_pri2}
C {lab_pin.sym} 260 550 0 0 {name=l70 lab=vss}
T {10 k: holds the off switch at vss} 300 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 520 0 0 {name=Rpri2b model=rppd spiceprefix=X m=1 b=0 w=0.5u l=20u body=vss}
C {lab_pin.sym} 520 490 0 0 {name=l73 lab=b_pri2}
C {lab_pin.sym} 520 550 0 0 {name=l74 lab=vss}
T {10 k: holds the off switch at vss} 560 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 520 0 0 {name=Cpri3a model=cap_cmim spiceprefix=X m=1 w=8.45u l=8.45u}
C {lab_pin.sym} 780 490 0 0 {name=l77 lab=pri_p}
C {lab_pin.sym} 780 550 0 0 {name=l78 lab=a_pri3}
T {107 fF a side, bit 3} 820 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 520 0 0 {name=Cpri3b model=cap_cmim spiceprefix=X m=1 w=8.45u l=8.45u}
C {lab_pin.sym} 1040 490 0 0 {name=l81 lab=pri_n}
C {lab_pin.sym} 1040 550 0 0 {name=l82 lab=b_pri3}
T {107 fF a side, bit 3} 1080 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 520 0 0 {name=Mpri3 w=16u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.24e-12 ad=3.04e-12 ps=2.612e-05 pd=1.752e-05}
C {lab_pin.sym} 1320 490 0 1 {name=l85 lab=a_pri3}
C {lab_pin.sym} 1280 520 0 0 {name=l86 lab=sw3}
C {lab_pin.sym} 1320 550 0 1 {name=l87 lab=b_pri3}
C {lab_pin.sym} 1320 520 0 1 {name=l88 lab=vss}
T {16u: Q above 20 at 8 GHz} 1340 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=Rpri3a model=rppd spiceprefix=X m=1 b=0 w=0.5u l=20u body=vss}
C {lab_pin.sym} 0 750 0 0 {name=l91 lab=a_pri3}
C {lab_pin.sym} 0 810 0 0 {name=l92 lab=vss}
T {10 k: holds the off switch at vss} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 780 0 0 {name=Rpri3b model=rppd spiceprefix=X m=1 b=0 w=0.5u l=20u body=vss}
C {lab_pin.sym} 260 750 0 0 {name=l95 lab=b_pri3}
C {lab_pin.sym} 260 810 0 0 {name=l96 lab=vss}
T {10 k: holds the off switch at vss} 300 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 780 0 0 {name=Csec0a model=cap_cmim spiceprefix=X m=1 w=2.99u l=2.99u}
C {lab_pin.sym} 520 750 0 0 {name=l99 lab=sec_p}
C {lab_pin.sym} 520 810 0 0 {name=l100 lab=a_sec0}
T {13 fF a side, bit 0} 560 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 780 0 0 {name=Csec0b model=cap_cmim spiceprefix=X m=1 w=2.99u l=2.99u}
C {lab_pin.sym} 780 750 0 0 {name=l103 lab=sec_n}
C {lab_pin.sym} 780 810 0 0 {name=l104 lab=b_sec0}
T {13 fF a side, bit 0} 820 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 780 0 0 {name=Msec0 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 1060 750 0 1 {name=l107 lab=a_sec0}
C {lab_pin.sym} 1020 780 0 0 {name=l108 lab=sw0}
C {lab_pin.sym} 1060 810 0 1 {name=l109 lab=b_sec0}
C {lab_pin.sym} 1060 780 0 1 {name=l110 lab=vss}
T {2u: Q above 20 at 8 GHz} 1080 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 780 0 0 {name=Rsec0a model=rppd spiceprefix=X m=1 b=0 w=0.5u l=20u body=vss}
C {lab_pin.sym} 1300 750 0 0 {name=l113 lab=a_sec0}
C {lab_pin.sym} 1300 810 0 0 {name=l114 lab=vss}
T {10 k: holds the off switch at vss} 1340 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=Rsec0b model=rppd spiceprefix=X m=1 b=0 w=0.5u l=20u body=vss}
C {lab_pin.sym} 0 1010 0 0 {name=l117 lab=b_sec0}
C {lab_pin.sym} 0 1070 0 0 {name=l118 lab=vss}
T {10 k: holds the off switch at vss} 40 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 1040 0 0 {name=Csec1a model=cap_cmim spiceprefix=X m=1 w=4.23u l=4.23u}
C {lab_pin.sym} 260 1010 0 0 {name=l121 lab=sec_p}
C {lab_pin.sym} 260 1070 0 0 {name=l122 lab=a_sec1}
T {27 fF a side, bit 1} 300 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1040 0 0 {name=Csec1b model=cap_cmim spiceprefix=X m=1 w=4.23u l=4.23u}
C {lab_pin.sym} 520 1010 0 0 {name=l125 lab=sec_n}
C {lab_pin.sym} 520 1070 0 0 {name=l126 lab=b_sec1}
T {27 fF a side, bit 1} 560 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1040 0 0 {name=Msec1 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 800 1010 0 1 {name=l129 lab=a_sec1}
C {lab_pin.sym} 760 1040 0 0 {name=l130 lab=sw1}
C {lab_pin.sym} 800 1070 0 1 {name=l131 lab=b_sec1}
C {lab_pin.sym} 800 1040 0 1 {name=l132 lab=vss}
T {4u: Q above 20 at 8 GHz} 820 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 1040 0 0 {name=Rsec1a model=rppd spiceprefix=X m=1 b=0 w=0.5u l=20u body=vss}
C {lab_pin.sym} 1040 1010 0 0 {name=l135 lab=a_sec1}
C {lab_pin.sym} 1040 1070 0 0 {name=l136 lab=vss}
T {10 k: holds the off switch at vss} 1080 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 1040 0 0 {name=Rsec1b model=rppd spiceprefix=X m=1 b=0 w=0.5u l=20u body=vss}
C {lab_pin.sym} 1300 1010 0 0 {name=l139 lab=b_sec1}
C {lab_pin.sym} 1300 1070 0 0 {name=l140 lab=vss}
T {10 k: holds the off switch at vss} 1340 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=Csec2a model=cap_cmim spiceprefix=X m=1 w=5.98u l=5.98u}
C {lab_pin.sym} 0 1270 0 0 {name=l143 lab=sec_p}
C {lab_pin.sym} 0 1330 0 0 {name=l144 lab=a_sec2}
T {54 fF a side, bit 2} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 1300 0 0 {name=Csec2b model=cap_cmim spiceprefix=X m=1 w=5.98u l=5.98u}
C {lab_pin.sym} 260 1270 0 0 {name=l147 lab=sec_n}
C {lab_pin.sym} 260 1330 0 0 {name=l148 lab=b_sec2}
T {54 fF a side, bit 2} 300 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1300 0 0 {name=Msec2 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72e-12 ad=1.52e-12 ps=1.736e-05 pd=8.76e-06}
C {lab_pin.sym} 540 1270 0 1 {name=l151 lab=a_sec2}
C {lab_pin.sym} 500 1300 0 0 {name=l152 lab=sw2}
C {lab_pin.sym} 540 1330 0 1 {name=l153 lab=b_sec2}
C {lab_pin.sym} 540 1300 0 1 {name=l154 lab=vss}
T {8u: Q above 20 at 8 GHz} 560 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 1300 0 0 {name=Rsec2a model=rppd spiceprefix=X m=1 b=0 w=0.5u l=20u body=vss}
C {lab_pin.sym} 780 1270 0 0 {name=l157 lab=a_sec2}
C {lab_pin.sym} 780 1330 0 0 {name=l158 lab=vss}
T {10 k: holds the off switch at vss} 820 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 1300 0 0 {name=Rsec2b model=rppd spiceprefix=X m=1 b=0 w=0.5u l=20u body=vss}
C {lab_pin.sym} 1040 1270 0 0 {name=l161 lab=b_sec2}
C {lab_pin.sym} 1040 1330 0 0 {name=l162 lab=vss}
T {10 k: holds the off switch at vss} 1080 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1300 0 0 {name=Csec3a model=cap_cmim spiceprefix=X m=1 w=8.45u l=8.45u}
C {lab_pin.sym} 1300 1270 0 0 {name=l165 lab=sec_p}
C {lab_pin.sym} 1300 1330 0 0 {name=l166 lab=a_sec3}
T {107 fF a side, bit 3} 1340 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1560 0 0 {name=Csec3b model=cap_cmim spiceprefix=X m=1 w=8.45u l=8.45u}
C {lab_pin.sym} 0 1530 0 0 {name=l169 lab=sec_n}
C {lab_pin.sym} 0 1590 0 0 {name=l170 lab=b_sec3}
T {107 fF a side, bit 3} 40 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1560 0 0 {name=Msec3 w=16u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.24e-12 ad=3.04e-12 ps=2.612e-05 pd=1.752e-05}
C {lab_pin.sym} 280 1530 0 1 {name=l173 lab=a_sec3}
C {lab_pin.sym} 240 1560 0 0 {name=l174 lab=sw3}
C {lab_pin.sym} 280 1590 0 1 {name=l175 lab=b_sec3}
C {lab_pin.sym} 280 1560 0 1 {name=l176 lab=vss}
T {16u: Q above 20 at 8 GHz} 300 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1560 0 0 {name=Rsec3a model=rppd spiceprefix=X m=1 b=0 w=0.5u l=20u body=vss}
C {lab_pin.sym} 520 1530 0 0 {name=l179 lab=a_sec3}
C {lab_pin.sym} 520 1590 0 0 {name=l180 lab=vss}
T {10 k: holds the off switch at vss} 560 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 1560 0 0 {name=Rsec3b model=rppd spiceprefix=X m=1 b=0 w=0.5u l=20u body=vss}
C {lab_pin.sym} 780 1530 0 0 {name=l183 lab=b_sec3}
C {lab_pin.sym} 780 1590 0 0 {name=l184 lab=vss}
T {10 k: holds the off switch at vss} 820 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1560 0 0 {name=Cfix model=cap_cmim spiceprefix=X m=1 w=8.36u l=8.36u}
C {lab_pin.sym} 1040 1530 0 0 {name=l187 lab=sec_p}
C {lab_pin.sym} 1040 1590 0 0 {name=l188 lab=sec_n}
T {105 fF: centres the IF secondary at mid code with the drawn wiring} 1080 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 1560 0 0 {name=Rdamp model=rppd spiceprefix=X m=1 b=0 w=1u l=6.5u body=vss}
C {lab_pin.sym} 1300 1530 0 0 {name=l191 lab=sec_p}
C {lab_pin.sym} 1300 1590 0 0 {name=l192 lab=sec_n}
T {1.75 k: damps the IF pair, with the drawn array's switch loss, to a 1 dB band over 0.8 GHz} 1340 1600 0 0 0.2 0.2 {}
