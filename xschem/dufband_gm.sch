v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gm stage, common base} -600 -320 0 0 0.5 0.5 {}
C {ipin.sym} -560 100 0 0 {name=p1 lab=rf_p}
C {ipin.sym} 560 100 0 1 {name=p2 lab=rf_n}
C {iopin.sym} -560 60 0 1 {name=p3 lab=emit_p}
C {iopin.sym} 560 60 0 0 {name=p4 lab=emit_n}
C {ipin.sym} -560 0 0 0 {name=p5 lab=base_p}
C {ipin.sym} 560 0 0 1 {name=p6 lab=base_n}
C {opin.sym} -560 -180 0 1 {name=p7 lab=coll_p}
C {opin.sym} 560 -180 0 0 {name=p8 lab=coll_n}
C {ipin.sym} -560 290 0 0 {name=p9 lab=band_low}
C {iopin.sym} 0 460 0 0 {name=p10 lab=vss}
C {sg13g2_pr/npn13G2.sym} -360 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
T {Nx=2: 0.5 mA at the replica density} -320 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -410 100 3 0 {name=C1 model=cap_cmim spiceprefix=X m=1 w=20u l=20u}
T {600 fF: 10 ohm at 26 GHz} -560 125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -340 180 0 0 {name=C3 model=cap_cmim spiceprefix=X m=1 w=6u l=6u}
T {54 fF: input tuning down to the low range} -610 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 290 0 0 {name=M1 w=10u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.65e-12 ad=1.9e-12 ps=1.712e-05 pd=1.152e-05}
T {10u: 4 ohm, Q 14 at 26 GHz} -560 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -240 290 0 0 {name=R1 model=rppd spiceprefix=X m=1 b=0 w=0.5u l=20u body=vss}
T {10 k: holds the off switch at vss} -225 238 0 0 0.2 0.2 {}
N -340 -30 -340 -100 {}
N -340 -100 -30 -100 {}
N -340 -100 -340 -180 {}
N -340 -180 -560 -180 {}
N -380 0 -560 0 {}
N -340 30 -340 60 {}
N -340 60 -340 100 {}
N -340 100 -340 150 {}
N -340 60 -560 60 {}
N -380 100 -340 100 {}
N -440 100 -560 100 {}
N -340 210 -340 230 {}
N -340 230 -340 260 {}
N -340 230 -240 230 {}
N -240 230 -240 260 {}
C {lab_wire.sym} -240 230 0 1 {name=l1 sig_type=std_logic lab=low_p}
N -340 0 0 0 {}
N -340 320 -340 400 {}
N -340 290 -300 290 {}
N -300 290 -300 400 {}
N -240 320 -240 400 {}
N -340 400 -300 400 {}
N -300 400 -240 400 {}
N -240 400 0 400 {}
C {sg13g2_pr/npn13G2.sym} 360 0 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
T {Nx=2: 0.5 mA at the replica density} 95 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 410 100 1 0 {name=C2 model=cap_cmim spiceprefix=X m=1 w=20u l=20u}
T {600 fF: 10 ohm at 26 GHz} 410 125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 340 180 0 0 {name=C4 model=cap_cmim spiceprefix=X m=1 w=6u l=6u}
T {54 fF: input tuning down to the low range} 430 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 290 0 1 {name=M2 w=10u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.65e-12 ad=1.9e-12 ps=1.712e-05 pd=1.152e-05}
T {10u: 4 ohm, Q 14 at 26 GHz} 400 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 290 0 0 {name=R2 model=rppd spiceprefix=X m=1 b=0 w=0.5u l=20u body=vss}
T {10 k: holds the off switch at vss} 25 238 0 0 0.2 0.2 {}
N 340 -30 340 -100 {}
N 340 -100 30 -100 {}
N 340 -100 340 -180 {}
N 340 -180 560 -180 {}
N 380 0 560 0 {}
N 340 30 340 60 {}
N 340 60 340 100 {}
N 340 100 340 150 {}
N 340 60 560 60 {}
N 380 100 340 100 {}
N 440 100 560 100 {}
N 340 210 340 230 {}
N 340 230 340 260 {}
N 340 230 240 230 {}
N 240 230 240 260 {}
C {lab_wire.sym} 240 230 0 0 {name=l2 sig_type=std_logic lab=low_n}
N 340 0 0 0 {}
N 340 320 340 400 {}
N 340 290 300 290 {}
N 300 290 300 400 {}
N 240 320 240 400 {}
N 340 400 300 400 {}
N 300 400 240 400 {}
N 240 400 0 400 {}
C {sg13g2_pr/rppd.sym} 0 -100 3 0 {name=R3 model=rppd spiceprefix=X m=1 b=0 w=1u l=8u body=vss}
T {2.2 k: output loss; without it Rollett K falls below 1 near 15 GHz} -290 -160 0 0 0.2 0.2 {}
N -380 290 -560 290 {}
N 380 290 440 290 {}
C {lab_pin.sym} 440 290 0 1 {name=l3 sig_type=std_logic lab=band_low}
N 0 0 0 400 {}
N 0 400 0 460 {}
C {sg13g2_pr/cap_cmim.sym} -150 -260 0 0 {name=C5 model=cap_cmim spiceprefix=X m=1 w=1.3u l=2u}
N -150 -290 -150 -310 {}
C {lab_wire.sym} -150 -310 0 0 {name=l4 sig_type=std_logic lab=coll_p}
N -150 -230 -150 -210 {}
C {lab_wire.sym} -150 -210 0 0 {name=l5 sig_type=std_logic lab=base_n}
C {sg13g2_pr/cap_cmim.sym} 150 -260 0 0 {name=C6 model=cap_cmim spiceprefix=X m=1 w=1.3u l=2u}
N 150 -290 150 -310 {}
C {lab_wire.sym} 150 -310 0 0 {name=l6 sig_type=std_logic lab=coll_n}
N 150 -230 150 -210 {}
C {lab_wire.sym} 150 -210 0 0 {name=l7 sig_type=std_logic lab=base_p}
T {4.2 fF cross-coupled: cancels the current that Cbc feeds into the inductive base} -120 -300 0 0 0.2 0.2 {}
