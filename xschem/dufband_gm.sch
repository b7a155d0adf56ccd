v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gm stage, common base} -400 -520 0 0 0.5 0.5 {}
C {ipin.sym} -400 -380 0 0 {name=p1 lab=rf_p}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=rf_n}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=emit_p}
C {iopin.sym} -400 -320 0 0 {name=p4 lab=emit_n}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=base_p}
C {ipin.sym} -400 -280 0 0 {name=p6 lab=base_n}
C {opin.sym} -400 -260 0 0 {name=p7 lab=coll_p}
C {opin.sym} -400 -240 0 0 {name=p8 lab=coll_n}
C {ipin.sym} -400 -220 0 0 {name=p9 lab=band_low}
C {iopin.sym} -400 -200 0 0 {name=p10 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 -30 0 1 {name=l12 lab=coll_p}
C {lab_pin.sym} -20 0 0 0 {name=l13 lab=base_p}
C {lab_pin.sym} 20 30 0 1 {name=l14 lab=emit_p}
C {lab_pin.sym} 20 0 0 1 {name=l15 lab=vss}
T {Nx=2: 0.5 mA at the replica density} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 280 -30 0 1 {name=l18 lab=coll_n}
C {lab_pin.sym} 240 0 0 0 {name=l19 lab=base_n}
C {lab_pin.sym} 280 30 0 1 {name=l20 lab=emit_n}
C {lab_pin.sym} 280 0 0 1 {name=l21 lab=vss}
T {Nx=2: 0.5 mA at the replica density} 300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=C1 model=cap_cmim spiceprefix=X m=1 w=20u l=20u}
C {lab_pin.sym} 520 -30 0 0 {name=l24 lab=rf_p}
C {lab_pin.sym} 520 30 0 0 {name=l25 lab=emit_p}
T {600 fF: 10 ohm at 26 GHz} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=C2 model=cap_cmim spiceprefix=X m=1 w=20u l=20u}
C {lab_pin.sym} 780 -30 0 0 {name=l28 lab=rf_n}
C {lab_pin.sym} 780 30 0 0 {name=l29 lab=emit_n}
T {600 fF: 10 ohm at 26 GHz} 820 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=C3 model=cap_cmim spiceprefix=X m=1 w=6u l=6u}
C {lab_pin.sym} 1040 -30 0 0 {name=l32 lab=emit_p}
C {lab_pin.sym} 1040 30 0 0 {name=l33 lab=low_p}
T {54 fF: input tuning down to the low range} 1080 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=C4 model=cap_cmim spiceprefix=X m=1 w=6u l=6u}
C {lab_pin.sym} 1300 -30 0 0 {name=l36 lab=emit_n}
C {lab_pin.sym} 1300 30 0 0 {name=l37 lab=low_n}
T {54 fF: input tuning down to the low range} 1340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M1 w=10u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.65e-12 ad=1.9e-12 ps=1.712e-05 pd=1.152e-05}
C {lab_pin.sym} 20 230 0 1 {name=l40 lab=low_p}
C {lab_pin.sym} -20 260 0 0 {name=l41 lab=band_low}
C {lab_pin.sym} 20 290 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l43 lab=vss}
T {10u: 4 ohm, Q 14 at 26 GHz} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 260 0 0 {name=M2 w=10u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.65e-12 ad=1.9e-12 ps=1.712e-05 pd=1.152e-05}
C {lab_pin.sym} 280 230 0 1 {name=l46 lab=low_n}
C {lab_pin.sym} 240 260 0 0 {name=l47 lab=band_low}
C {lab_pin.sym} 280 290 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 280 260 0 1 {name=l49 lab=vss}
T {10u: 4 ohm, Q 14 at 26 GHz} 300 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 260 0 0 {name=R1 model=rppd spiceprefix=X m=1 b=0 w=0.5u l=20u body=vss}
C {lab_pin.sym} 520 230 0 0 {name=l52 lab=low_p}
C {lab_pin.sym} 520 290 0 0 {name=l53 lab=vss}
T {10 k: holds the off switch at vss} 560 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 260 0 0 {name=R2 model=rppd spiceprefix=X m=1 b=0 w=0.5u l=20u body=vss}
C {lab_pin.sym} 780 230 0 0 {name=l56 lab=low_n}
C {lab_pin.sym} 780 290 0 0 {name=l57 lab=vss}
T {10 k: holds the off switch at vss} 820 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 260 0 0 {name=R3 model=rppd spiceprefix=X m=1 b=0 w=1u l=8u body=vss}
C {lab_pin.sym} 1040 230 0 0 {name=l60 lab=coll_p}
C {lab_pin.sym} 1040 290 0 0 {name=l61 lab=coll_n}
T {2.2 k: output loss that holds Rollett K above 1, the fast-HBT slow-passive crossing included} 1080 300 0 0 0.2 0.2 {}
