v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RF arrays on both windings} -500 -760 0 0 0.5 0.5 {}
C {iopin.sym} -500 -540 0 0 {name=p1 lab=pri_p}
C {iopin.sym} -500 -480 0 0 {name=p2 lab=pri_n}
C {iopin.sym} 7980 -540 0 0 {name=p3 lab=sec_p}
C {iopin.sym} 7980 -480 0 0 {name=p4 lab=sec_n}
C {ipin.sym} -500 -340 0 0 {name=p5 lab=sw0}
C {ipin.sym} -500 -280 0 0 {name=p6 lab=sw1}
C {ipin.sym} -500 -220 0 0 {name=p7 lab=sw2}
C {ipin.sym} -500 -160 0 0 {name=p8 lab=sw3}
C {iopin.sym} -500 0 0 0 {name=p9 lab=vss}
N -500 -340 -440 -340 {}
C {lab_pin.sym} -440 -340 2 0 {name=l1 sig_type=std_logic lab=sw0}
N -500 -280 -440 -280 {}
C {lab_pin.sym} -440 -280 2 0 {name=l2 sig_type=std_logic lab=sw1}
N -500 -220 -440 -220 {}
C {lab_pin.sym} -440 -220 2 0 {name=l3 sig_type=std_logic lab=sw2}
N -500 -160 -440 -160 {}
C {lab_pin.sym} -440 -160 2 0 {name=l4 sig_type=std_logic lab=sw3}
C {sg13g2_pr/cap_cmim.sym} -140 -400 0 0 {name=Cpri0a model=cap_cmim spiceprefix=X m=1 w=2.45u l=2.45u}
T {9 fF a side, bit 0} -276 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 -400 0 0 {name=Cpri0b model=cap_cmim spiceprefix=X m=1 w=2.45u l=2.45u}
T {9 fF a side, bit 0} 275 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -280 3 1 {name=Mpri0 w=11.52u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.917e-12 ad=2.189e-12 ps=2.44e-05 pd=1.228e-05}
T {11.52u: Q near 10 at 41 GHz, ss} 75 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -140 -130 0 0 {name=Rpri0a model=rppd spiceprefix=X m=1 b=0 w=0.5u l=20u body=vss}
T {10 k: holds the off switch at vss} -369 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 -130 0 0 {name=Rpri0b model=rppd spiceprefix=X m=1 b=0 w=0.5u l=20u body=vss}
T {10 k: holds the off switch at vss} 275 -190 0 0 0.2 0.2 {}
N -140 -430 -140 -540 {}
N 260 -430 260 -480 {}
N -140 -370 -140 -260 {}
N -140 -260 30 -260 {}
N 260 -370 260 -260 {}
N 260 -260 90 -260 {}
N -140 -160 -140 -260 {}
N 260 -160 260 -260 {}
C {lab_wire.sym} -140 -260 0 1 {name=l5 sig_type=std_logic lab=a_pri0}
C {lab_wire.sym} 260 -260 0 0 {name=l6 sig_type=std_logic lab=b_pri0}
N 60 -300 60 -330 {}
C {lab_pin.sym} 60 -330 1 0 {name=l7 sig_type=std_logic lab=sw0}
N 60 -260 60 0 {}
N -140 -100 -140 0 {}
N 260 -100 260 0 {}
C {sg13g2_pr/cap_cmim.sym} 760 -400 0 0 {name=Cpri1a model=cap_cmim spiceprefix=X m=1 w=3.46u l=3.46u}
T {18 fF a side, bit 1} 618 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1160 -400 0 0 {name=Cpri1b model=cap_cmim spiceprefix=X m=1 w=3.46u l=3.46u}
T {18 fF a side, bit 1} 1175 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -280 3 1 {name=Mpri1 w=19.2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.528e-12 ad=3.648e-12 ps=3.976e-05 pd=1.996e-05}
T {19.2u: Q near 10 at 41 GHz, ss} 975 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 760 -130 0 0 {name=Rpri1a model=rppd spiceprefix=X m=1 b=0 w=0.5u l=20u body=vss}
T {10 k: holds the off switch at vss} 531 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1160 -130 0 0 {name=Rpri1b model=rppd spiceprefix=X m=1 b=0 w=0.5u l=20u body=vss}
T {10 k: holds the off switch at vss} 1175 -190 0 0 0.2 0.2 {}
N 760 -430 760 -540 {}
N 1160 -430 1160 -480 {}
N 760 -370 760 -260 {}
N 760 -260 930 -260 {}
N 1160 -370 1160 -260 {}
N 1160 -260 990 -260 {}
N 760 -160 760 -260 {}
N 1160 -160 1160 -260 {}
C {lab_wire.sym} 760 -260 0 1 {name=l8 sig_type=std_logic lab=a_pri1}
C {lab_wire.sym} 1160 -260 0 0 {name=l9 sig_type=std_logic lab=b_pri1}
N 960 -300 960 -330 {}
C {lab_pin.sym} 960 -330 1 0 {name=l10 sig_type=std_logic lab=sw1}
N 960 -260 960 0 {}
N 760 -100 760 0 {}
N 1160 -100 1160 0 {}
C {sg13g2_pr/cap_cmim.sym} 1660 -400 0 0 {name=Cpri2a model=cap_cmim spiceprefix=X m=1 w=4.90u l=4.90u}
T {36 fF a side, bit 2} 1518 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2060 -400 0 0 {name=Cpri2b model=cap_cmim spiceprefix=X m=1 w=4.90u l=4.90u}
T {36 fF a side, bit 2} 2075 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -280 3 1 {name=Mpri2 w=42.24u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.119e-11 ad=8.026e-12 ps=6.548e-05 pd=4.376e-05}
T {42.24u: Q near 10 at 41 GHz, ss} 1875 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1660 -130 0 0 {name=Rpri2a model=rppd spiceprefix=X m=1 b=0 w=0.5u l=20u body=vss}
T {10 k: holds the off switch at vss} 1431 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2060 -130 0 0 {name=Rpri2b model=rppd spiceprefix=X m=1 b=0 w=0.5u l=20u body=vss}
T {10 k: holds the off switch at vss} 2075 -190 0 0 0.2 0.2 {}
N 1660 -430 1660 -540 {}
N 2060 -430 2060 -480 {}
N 1660 -370 1660 -260 {}
N 1660 -260 1830 -260 {}
N 2060 -370 2060 -260 {}
N 2060 -260 1890 -260 {}
N 1660 -160 1660 -260 {}
N 2060 -160 2060 -260 {}
C {lab_wire.sym} 1660 -260 0 1 {name=l11 sig_type=std_logic lab=a_pri2}
C {lab_wire.sym} 2060 -260 0 0 {name=l12 sig_type=std_logic lab=b_pri2}
N 1860 -300 1860 -330 {}
C {lab_pin.sym} 1860 -330 1 0 {name=l13 sig_type=std_logic lab=sw2}
N 1860 -260 1860 0 {}
N 1660 -100 1660 0 {}
N 2060 -100 2060 0 {}
C {sg13g2_pr/cap_cmim.sym} 2560 -400 0 0 {name=Cpri3a model=cap_cmim spiceprefix=X m=1 w=6.93u l=6.93u}
T {72 fF a side, bit 3} 2418 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2960 -400 0 0 {name=Cpri3b model=cap_cmim spiceprefix=X m=1 w=6.93u l=6.93u}
T {72 fF a side, bit 3} 2975 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 -280 3 1 {name=Mpri3 w=84.48u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.922e-11 ad=1.605e-11 ps=0.0001092 pd=8.752e-05}
T {84.48u: Q near 10 at 41 GHz, ss} 2775 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2560 -130 0 0 {name=Rpri3a model=rppd spiceprefix=X m=1 b=0 w=0.5u l=20u body=vss}
T {10 k: holds the off switch at vss} 2331 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2960 -130 0 0 {name=Rpri3b model=rppd spiceprefix=X m=1 b=0 w=0.5u l=20u body=vss}
T {10 k: holds the off switch at vss} 2975 -190 0 0 0.2 0.2 {}
N 2560 -430 2560 -540 {}
N 2960 -430 2960 -480 {}
N 2560 -370 2560 -260 {}
N 2560 -260 2730 -260 {}
N 2960 -370 2960 -260 {}
N 2960 -260 2790 -260 {}
N 2560 -160 2560 -260 {}
N 2960 -160 2960 -260 {}
C {lab_wire.sym} 2560 -260 0 1 {name=l14 sig_type=std_logic lab=a_pri3}
C {lab_wire.sym} 2960 -260 0 0 {name=l15 sig_type=std_logic lab=b_pri3}
N 2760 -300 2760 -330 {}
C {lab_pin.sym} 2760 -330 1 0 {name=l16 sig_type=std_logic lab=sw3}
N 2760 -260 2760 0 {}
N 2560 -100 2560 0 {}
N 2960 -100 2960 0 {}
N -500 -540 -140 -540 {}
N -140 -540 760 -540 {}
N 760 -540 1660 -540 {}
N 1660 -540 2560 -540 {}
N -500 -480 260 -480 {}
N 260 -480 1160 -480 {}
N 1160 -480 2060 -480 {}
N 2060 -480 2960 -480 {}
T {primary winding array} -100 -600 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 3660 -400 0 0 {name=Csec0a model=cap_cmim spiceprefix=X m=1 w=6.00u l=6.00u}
T {54 fF a side, bit 0, scaled by L1/L2} 3412 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4060 -400 0 0 {name=Csec0b model=cap_cmim spiceprefix=X m=1 w=6.00u l=6.00u}
T {54 fF a side, bit 0} 4075 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3860 -280 3 1 {name=Msec0 w=64.8u l=0.13u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.426e-11 ad=1.426e-11 ps=7.996e-05 pd=7.996e-05}
T {64.8u: Q near 10 at 41 GHz, ss} 3875 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3660 -130 0 0 {name=Rsec0a model=rppd spiceprefix=X m=1 b=0 w=0.5u l=20u body=vss}
T {10 k: holds the off switch at vss} 3431 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4060 -130 0 0 {name=Rsec0b model=rppd spiceprefix=X m=1 b=0 w=0.5u l=20u body=vss}
T {10 k: holds the off switch at vss} 4075 -190 0 0 0.2 0.2 {}
N 3660 -430 3660 -540 {}
N 4060 -430 4060 -480 {}
N 3660 -370 3660 -260 {}
N 3660 -260 3830 -260 {}
N 4060 -370 4060 -260 {}
N 4060 -260 3890 -260 {}
N 3660 -160 3660 -260 {}
N 4060 -160 4060 -260 {}
C {lab_wire.sym} 3660 -260 0 1 {name=l17 sig_type=std_logic lab=a_sec0}
C {lab_wire.sym} 4060 -260 0 0 {name=l18 sig_type=std_logic lab=b_sec0}
N 3860 -300 3860 -330 {}
C {lab_pin.sym} 3860 -330 1 0 {name=l19 sig_type=std_logic lab=sw0}
N 3860 -260 3860 0 {}
N 3660 -100 3660 0 {}
N 4060 -100 4060 0 {}
C {sg13g2_pr/cap_cmim.sym} 4560 -400 0 0 {name=Csec1a model=cap_cmim spiceprefix=X m=1 w=8.49u l=8.49u}
T {108 fF a side, bit 1, scaled by L1/L2} 4306 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4960 -400 0 0 {name=Csec1b model=cap_cmim spiceprefix=X m=1 w=8.49u l=8.49u}
T {108 fF a side, bit 1} 4975 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4760 -280 3 1 {name=Msec1 w=129.6u l=0.13u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.678e-11 ad=2.678e-11 ps=0.0001477 pd=0.0001477}
T {129.6u: Q near 10 at 41 GHz, ss} 4775 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4560 -130 0 0 {name=Rsec1a model=rppd spiceprefix=X m=1 b=0 w=0.5u l=20u body=vss}
T {10 k: holds the off switch at vss} 4331 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4960 -130 0 0 {name=Rsec1b model=rppd spiceprefix=X m=1 b=0 w=0.5u l=20u body=vss}
T {10 k: holds the off switch at vss} 4975 -190 0 0 0.2 0.2 {}
N 4560 -430 4560 -540 {}
N 4960 -430 4960 -480 {}
N 4560 -370 4560 -260 {}
N 4560 -260 4730 -260 {}
N 4960 -370 4960 -260 {}
N 4960 -260 4790 -260 {}
N 4560 -160 4560 -260 {}
N 4960 -160 4960 -260 {}
C {lab_wire.sym} 4560 -260 0 1 {name=l20 sig_type=std_logic lab=a_sec1}
C {lab_wire.sym} 4960 -260 0 0 {name=l21 sig_type=std_logic lab=b_sec1}
N 4760 -300 4760 -330 {}
C {lab_pin.sym} 4760 -330 1 0 {name=l22 sig_type=std_logic lab=sw1}
N 4760 -260 4760 0 {}
N 4560 -100 4560 0 {}
N 4960 -100 4960 0 {}
C {sg13g2_pr/cap_cmim.sym} 5460 -400 0 0 {name=Csec2a model=cap_cmim spiceprefix=X m=1 w=12.00u l=12.00u}
T {216 fF a side, bit 2, scaled by L1/L2} 5206 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5860 -400 0 0 {name=Csec2b model=cap_cmim spiceprefix=X m=1 w=12.00u l=12.00u}
T {216 fF a side, bit 2} 5875 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5660 -280 3 1 {name=Msec2 w=259.2u l=0.13u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.357e-11 ad=4.925e-11 ps=0.0002954 pd=0.000266}
T {259.2u: Q near 10 at 41 GHz, ss} 5675 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5460 -130 0 0 {name=Rsec2a model=rppd spiceprefix=X m=1 b=0 w=0.5u l=20u body=vss}
T {10 k: holds the off switch at vss} 5231 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5860 -130 0 0 {name=Rsec2b model=rppd spiceprefix=X m=1 b=0 w=0.5u l=20u body=vss}
T {10 k: holds the off switch at vss} 5875 -190 0 0 0.2 0.2 {}
N 5460 -430 5460 -540 {}
N 5860 -430 5860 -480 {}
N 5460 -370 5460 -260 {}
N 5460 -260 5630 -260 {}
N 5860 -370 5860 -260 {}
N 5860 -260 5690 -260 {}
N 5460 -160 5460 -260 {}
N 5860 -160 5860 -260 {}
C {lab_wire.sym} 5460 -260 0 1 {name=l23 sig_type=std_logic lab=a_sec2}
C {lab_wire.sym} 5860 -260 0 0 {name=l24 sig_type=std_logic lab=b_sec2}
N 5660 -300 5660 -330 {}
C {lab_pin.sym} 5660 -330 1 0 {name=l25 sig_type=std_logic lab=sw2}
N 5660 -260 5660 0 {}
N 5460 -100 5460 0 {}
N 5860 -100 5860 0 {}
C {sg13g2_pr/cap_cmim.sym} 6360 -400 0 0 {name=Csec3a model=cap_cmim spiceprefix=X m=1 w=16.97u l=16.97u}
T {432 fF a side, bit 3, scaled by L1/L2} 6106 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6760 -400 0 0 {name=Csec3b model=cap_cmim spiceprefix=X m=1 w=16.97u l=16.97u}
T {432 fF a side, bit 3} 6775 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6560 -280 3 1 {name=Msec3 w=518.4u l=0.13u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.028e-10 ad=9.85e-11 ps=0.0005615 pd=0.0005321}
T {518.4u: Q near 10 at 41 GHz, ss} 6575 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6360 -130 0 0 {name=Rsec3a model=rppd spiceprefix=X m=1 b=0 w=0.5u l=20u body=vss}
T {10 k: holds the off switch at vss} 6131 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6760 -130 0 0 {name=Rsec3b model=rppd spiceprefix=X m=1 b=0 w=0.5u l=20u body=vss}
T {10 k: holds the off switch at vss} 6775 -190 0 0 0.2 0.2 {}
N 6360 -430 6360 -540 {}
N 6760 -430 6760 -480 {}
N 6360 -370 6360 -260 {}
N 6360 -260 6530 -260 {}
N 6760 -370 6760 -260 {}
N 6760 -260 6590 -260 {}
N 6360 -160 6360 -260 {}
N 6760 -160 6760 -260 {}
C {lab_wire.sym} 6360 -260 0 1 {name=l26 sig_type=std_logic lab=a_sec3}
C {lab_wire.sym} 6760 -260 0 0 {name=l27 sig_type=std_logic lab=b_sec3}
N 6560 -300 6560 -330 {}
C {lab_pin.sym} 6560 -330 1 0 {name=l28 sig_type=std_logic lab=sw3}
N 6560 -260 6560 0 {}
N 6360 -100 6360 0 {}
N 6760 -100 6760 0 {}
T {secondary winding array} 3960 -600 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 7460 -510 0 0 {name=Csec model=cap_cmim spiceprefix=X m=1 w=3.20u l=3.20u}
T {15 fF differential: sets the secondary's code 0} 7450 -580 0 0 0.2 0.2 {}
N 3660 -540 4560 -540 {}
N 4560 -540 5460 -540 {}
N 5460 -540 6360 -540 {}
N 6360 -540 7460 -540 {}
N 7460 -540 7980 -540 {}
N 4060 -480 4960 -480 {}
N 4960 -480 5860 -480 {}
N 5860 -480 6760 -480 {}
N 6760 -480 7460 -480 {}
N 7460 -480 7980 -480 {}
N -500 0 -140 0 {}
N -140 0 60 0 {}
N 60 0 260 0 {}
N 260 0 760 0 {}
N 760 0 960 0 {}
N 960 0 1160 0 {}
N 1160 0 1660 0 {}
N 1660 0 1860 0 {}
N 1860 0 2060 0 {}
N 2060 0 2560 0 {}
N 2560 0 2760 0 {}
N 2760 0 2960 0 {}
N 2960 0 3660 0 {}
N 3660 0 3860 0 {}
N 3860 0 4060 0 {}
N 4060 0 4560 0 {}
N 4560 0 4760 0 {}
N 4760 0 4960 0 {}
N 4960 0 5460 0 {}
N 5460 0 5660 0 {}
N 5660 0 5860 0 {}
N 5860 0 6360 0 {}
N 6360 0 6560 0 {}
N 6560 0 6760 0 {}
N 6760 0 7980 0 {}
