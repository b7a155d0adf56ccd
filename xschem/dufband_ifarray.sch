v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IF array on the secondary} -400 -520 0 0 0.5 0.5 {}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=in_p}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=in_n}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=sw0}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=sw1}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=sw2}
C {ipin.sym} -400 -280 0 0 {name=p6 lab=sw3}
C {iopin.sym} -400 -260 0 0 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C0a model=cap_cmim spiceprefix=X m=1 w=2.67u l=2.67u}
C {lab_pin.sym} 0 -30 0 0 {name=l9 lab=in_p}
C {lab_pin.sym} 0 30 0 0 {name=l10 lab=a0}
T {11 fF a side, bit 0} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=C0b model=cap_cmim spiceprefix=X m=1 w=2.67u l=2.67u}
C {lab_pin.sym} 260 -30 0 0 {name=l13 lab=in_n}
C {lab_pin.sym} 260 30 0 0 {name=l14 lab=b0}
T {11 fF a side, bit 0} 300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M0 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 540 -30 0 1 {name=l17 lab=a0}
C {lab_pin.sym} 500 0 0 0 {name=l18 lab=sw0}
C {lab_pin.sym} 540 30 0 1 {name=l19 lab=b0}
C {lab_pin.sym} 540 0 0 1 {name=l20 lab=vss}
T {2u: Q above 20 at 8 GHz} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=R0a model=rppd spiceprefix=X m=1 b=0 w=0.5u l=20u body=vss}
C {lab_pin.sym} 780 -30 0 0 {name=l23 lab=a0}
C {lab_pin.sym} 780 30 0 0 {name=l24 lab=vss}
T {10 k: holds the off switch at vss} 820 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=R0b model=rppd spiceprefix=X m=1 b=0 w=0.5u l=20u body=vss}
C {lab_pin.sym} 1040 -30 0 0 {name=l27 lab=b0}
C {lab_pin.sym} 1040 30 0 0 {name=l28 lab=vss}
T {10 k: holds the off switch at vss} 1080 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=C1a model=cap_cmim spiceprefix=X m=1 w=3.78u l=3.78u}
C {lab_pin.sym} 1300 -30 0 0 {name=l31 lab=in_p}
C {lab_pin.sym} 1300 30 0 0 {name=l32 lab=a1}
T {21 fF a side, bit 1} 1340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=C1b model=cap_cmim spiceprefix=X m=1 w=3.78u l=3.78u}
C {lab_pin.sym} 0 230 0 0 {name=l35 lab=in_n}
C {lab_pin.sym} 0 290 0 0 {name=l36 lab=b1}
T {21 fF a side, bit 1} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 260 0 0 {name=M1 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36e-12 ad=7.6e-13 ps=9.36e-06 pd=4.76e-06}
C {lab_pin.sym} 280 230 0 1 {name=l39 lab=a1}
C {lab_pin.sym} 240 260 0 0 {name=l40 lab=sw1}
C {lab_pin.sym} 280 290 0 1 {name=l41 lab=b1}
C {lab_pin.sym} 280 260 0 1 {name=l42 lab=vss}
T {4u: Q above 20 at 8 GHz} 300 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 260 0 0 {name=R1a model=rppd spiceprefix=X m=1 b=0 w=0.5u l=20u body=vss}
C {lab_pin.sym} 520 230 0 0 {name=l45 lab=a1}
C {lab_pin.sym} 520 290 0 0 {name=l46 lab=vss}
T {10 k: holds the off switch at vss} 560 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 260 0 0 {name=R1b model=rppd spiceprefix=X m=1 b=0 w=0.5u l=20u body=vss}
C {lab_pin.sym} 780 230 0 0 {name=l49 lab=b1}
C {lab_pin.sym} 780 290 0 0 {name=l50 lab=vss}
T {10 k: holds the off switch at vss} 820 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 260 0 0 {name=C2a model=cap_cmim spiceprefix=X m=1 w=5.34u l=5.34u}
C {lab_pin.sym} 1040 230 0 0 {name=l53 lab=in_p}
C {lab_pin.sym} 1040 290 0 0 {name=l54 lab=a2}
T {43 fF a side, bit 2} 1080 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 260 0 0 {name=C2b model=cap_cmim spiceprefix=X m=1 w=5.34u l=5.34u}
C {lab_pin.sym} 1300 230 0 0 {name=l57 lab=in_n}
C {lab_pin.sym} 1300 290 0 0 {name=l58 lab=b2}
T {43 fF a side, bit 2} 1340 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M2 w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.12e-12 ad=1.52e-12 ps=1.412e-05 pd=9.52e-06}
C {lab_pin.sym} 20 490 0 1 {name=l61 lab=a2}
C {lab_pin.sym} -20 520 0 0 {name=l62 lab=sw2}
C {lab_pin.sym} 20 550 0 1 {name=l63 lab=b2}
C {lab_pin.sym} 20 520 0 1 {name=l64 lab=vss}
T {8u: Q above 20 at 8 GHz} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 520 0 0 {name=R2a model=rppd spiceprefix=X m=1 b=0 w=0.5u l=20u body=vss}
C {lab_pin.sym} 260 490 0 0 {name=l67 lab=a2}
C {lab_pin.sym} 260 550 0 0 {name=l68 lab=vss}
T {10 k: holds the off switch at vss} 300 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 520 0 0 {name=R2b model=rppd spiceprefix=X m=1 b=0 w=0.5u l=20u body=vss}
C {lab_pin.sym} 520 490 0 0 {name=l71 lab=b2}
C {lab_pin.sym} 520 550 0 0 {name=l72 lab=vss}
T {10 k: holds the off switch at vss} 560 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 520 0 0 {name=C3a model=cap_cmim spiceprefix=X m=1 w=7.55u l=7.55u}
C {lab_pin.sym} 780 490 0 0 {name=l75 lab=in_p}
C {lab_pin.sym} 780 550 0 0 {name=l76 lab=a3}
T {86 fF a side, bit 3} 820 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 520 0 0 {name=C3b model=cap_cmim spiceprefix=X m=1 w=7.55u l=7.55u}
C {lab_pin.sym} 1040 490 0 0 {name=l79 lab=in_n}
C {lab_pin.sym} 1040 550 0 0 {name=l80 lab=b3}
T {86 fF a side, bit 3} 1080 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 520 0 0 {name=M3 w=16u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.64e-12 ad=3.04e-12 ps=2.364e-05 pd=1.904e-05}
C {lab_pin.sym} 1320 490 0 1 {name=l83 lab=a3}
C {lab_pin.sym} 1280 520 0 0 {name=l84 lab=sw3}
C {lab_pin.sym} 1320 550 0 1 {name=l85 lab=b3}
C {lab_pin.sym} 1320 520 0 1 {name=l86 lab=vss}
T {16u: Q above 20 at 8 GHz} 1340 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=R3a model=rppd spiceprefix=X m=1 b=0 w=0.5u l=20u body=vss}
C {lab_pin.sym} 0 750 0 0 {name=l89 lab=a3}
C {lab_pin.sym} 0 810 0 0 {name=l90 lab=vss}
T {10 k: holds the off switch at vss} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 780 0 0 {name=R3b model=rppd spiceprefix=X m=1 b=0 w=0.5u l=20u body=vss}
C {lab_pin.sym} 260 750 0 0 {name=l93 lab=b3}
C {lab_pin.sym} 260 810 0 0 {name=l94 lab=vss}
T {10 k: holds the off switch at vss} 300 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 780 0 0 {name=Cfix model=cap_cmim spiceprefix=X m=1 w=11.40u l=11.40u}
C {lab_pin.sym} 520 750 0 0 {name=l97 lab=in_p}
C {lab_pin.sym} 520 810 0 0 {name=l98 lab=in_n}
T {195 fF: centres the IF secondary at mid code} 560 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 780 0 0 {name=Rdamp model=rppd spiceprefix=X m=1 b=0 w=1u l=4.5u body=vss}
C {lab_pin.sym} 780 750 0 0 {name=l101 lab=in_p}
C {lab_pin.sym} 780 810 0 0 {name=l102 lab=in_n}
T {1.2 k: damps the IF pair to a flat 1 dB band} 820 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 780 0 0 {name=Cw_in_p model=cparasitic spiceprefix=X C=8f}
C {lab_pin.sym} 1040 750 0 0 {name=l105 lab=in_p}
C {lab_pin.sym} 1040 810 0 0 {name=l106 lab=vss}
T {wire estimate} 1080 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 780 0 0 {name=Cw_in_n model=cparasitic spiceprefix=X C=8f}
C {lab_pin.sym} 1300 750 0 0 {name=l109 lab=in_n}
C {lab_pin.sym} 1300 810 0 0 {name=l110 lab=vss}
T {wire estimate} 1340 820 0 0 0.2 0.2 {}
