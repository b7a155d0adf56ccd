v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switching quad with tail} -900 -420 0 0 0.5 0.5 {}
C {iopin.sym} -420 80 0 1 {name=p1 lab=sec_p}
C {iopin.sym} 420 80 0 0 {name=p2 lab=sec_n}
C {iopin.sym} 240 240 0 0 {name=p3 lab=tail}
C {ipin.sym} -900 0 0 0 {name=p4 lab=lo_p}
C {ipin.sym} -900 240 0 0 {name=p5 lab=lo_n}
C {opin.sym} 800 -220 0 0 {name=p6 lab=if_p}
C {opin.sym} 800 -160 0 0 {name=p7 lab=if_n}
C {ipin.sym} -900 -120 0 0 {name=p8 lab=vb_quad}
C {ipin.sym} -900 420 0 0 {name=p9 lab=vg_tail}
C {ipin.sym} 900 320 0 0 {name=p11 lab=vg_loop}
C {iopin.sym} 1500 20 0 0 {name=p12 lab=tail_sense}
C {iopin.sym} 1500 400 0 0 {name=p10 lab=vss}
C {sg13g2_pr/npn13G2.sym} -300 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
T {Nx=2: 1 mA at rest with 30 mV less Vbe for the tail} -440 105 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -100 0 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
T {Nx=2: 1 mA at rest with 30 mV less Vbe for the tail} -440 125 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
T {Nx=2: 1 mA at rest with 30 mV less Vbe for the tail} 140 105 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 1 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
T {Nx=2: 1 mA at rest with 30 mV less Vbe for the tail} 140 125 0 0 0.2 0.2 {}
N -280 -30 -280 -220 {}
N 120 -30 120 -220 {}
N -120 -30 -120 -160 {}
N 280 -30 280 -160 {}
N -280 -220 120 -220 {}
N 120 -220 440 -220 {}
N 440 -220 560 -220 {}
N 560 -220 800 -220 {}
N -120 -160 280 -160 {}
N 280 -160 440 -160 {}
N 440 -160 620 -160 {}
N 620 -160 800 -160 {}
C {sg13g2_pr/rppd.sym} 440 -190 0 0 {name=R5 model=rppd spiceprefix=X m=1 b=0 w=1u l=6.5u body=vss}
T {1.75 k: damps the IF pair, with the drawn array's switch loss, to a 1 dB band over 0.8 GHz} 300 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 -70 0 0 {name=C3 model=cap_cmim spiceprefix=X m=1 w=17.31u l=17.31u}
T {450 fF to vss: 225 fF across for the IF with the drawn wiring, and the 2LO common mode path} 660 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 -70 0 0 {name=C4 model=cap_cmim spiceprefix=X m=1 w=17.31u l=17.31u}
T {450 fF to vss, the other half} 660 -70 0 0 0.2 0.2 {}
N 560 -100 560 -220 {}
N 620 -100 620 -160 {}
N -280 0 -120 0 {}
N -200 0 -200 40 {}
C {lab_pin.sym} -200 40 3 0 {name=l1 sig_type=std_logic lab=vss}
N 120 0 280 0 {}
N 200 0 200 40 {}
C {lab_pin.sym} 200 40 3 0 {name=l2 sig_type=std_logic lab=vss}
N -280 30 -280 80 {}
N -280 80 -120 80 {}
N -120 30 -120 80 {}
N -280 80 -420 80 {}
N 120 30 120 80 {}
N 120 80 280 80 {}
N 280 30 280 80 {}
N 280 80 420 80 {}
N -80 0 0 0 {}
N 0 0 80 0 {}
N 0 0 0 240 {}
N 0 240 -500 240 {}
N -320 0 -500 0 {}
N 320 0 360 0 {}
C {lab_pin.sym} 360 0 0 1 {name=l3 sig_type=std_logic lab=base_p}
C {lab_wire.sym} -500 0 0 1 {name=l4 sig_type=std_logic lab=base_p}
C {lab_wire.sym} -500 240 0 1 {name=l5 sig_type=std_logic lab=base_n}
C {sg13g2_pr/cap_cmim.sym} -600 0 3 0 {name=C1 model=cap_cmim spiceprefix=X m=1 w=8u l=8u}
T {96 fF: divider puts 0.15 to 0.2 V on the base} -680 22 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -700 60 0 0 {name=R3 model=rppd spiceprefix=X m=1 b=0 w=4.5u l=0.6u body=vss}
T {50 ohm LO termination} -880 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -500 -60 0 0 {name=R1 model=rppd spiceprefix=X m=1 b=0 w=0.5u l=6u body=vss}
T {3.2 k: base feed, LO sees it open} -720 -75 0 0 0.2 0.2 {}
N -570 0 -500 0 {}
N -630 0 -700 0 {}
N -700 0 -900 0 {}
N -700 0 -700 30 {}
N -700 90 -700 110 {}
C {lab_pin.sym} -700 110 3 0 {name=l6 sig_type=std_logic lab=vss}
N -500 -30 -500 0 {}
N -500 -90 -500 -120 {}
N -500 -120 -900 -120 {}
C {sg13g2_pr/cap_cmim.sym} -600 240 3 0 {name=C2 model=cap_cmim spiceprefix=X m=1 w=8u l=8u}
T {96 fF: divider puts 0.15 to 0.2 V on the base} -680 262 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -700 300 0 0 {name=R4 model=rppd spiceprefix=X m=1 b=0 w=4.5u l=0.6u body=vss}
T {50 ohm LO termination} -880 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -500 180 0 0 {name=R2 model=rppd spiceprefix=X m=1 b=0 w=0.5u l=6u body=vss}
T {3.2 k: base feed, LO sees it open} -720 165 0 0 0.2 0.2 {}
N -570 240 -500 240 {}
N -630 240 -700 240 {}
N -700 240 -900 240 {}
N -700 240 -700 270 {}
N -700 330 -700 350 {}
C {lab_pin.sym} -700 350 3 0 {name=l7 sig_type=std_logic lab=vss}
N -500 210 -500 240 {}
N -500 150 -500 120 {}
C {lab_pin.sym} -500 120 1 0 {name=l8 sig_type=std_logic lab=vb_quad}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 320 0 0 {name=M1 w=800u l=0.5u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.58e-10 ad=1.52e-10 ps=0.0008558 pd=0.0008152}
T {800u/0.5u in 20 um fingers: 40 copies of Mreplica, about 4 mA} -440 295 0 0 0.2 0.2 {}
N 120 290 120 240 {}
N 120 240 240 240 {}
N 80 320 60 320 {}
N 60 320 60 420 {}
N 60 420 -900 420 {}
N 120 350 120 400 {}
N 120 320 160 320 {}
N 160 320 160 400 {}
C {sg13g2_pr/npn13G2.sym} 1000 100 0 0 {name=Qreplica_p model=npn13G2 spiceprefix=X Nx=1}
T {replica of the quad's p emitters: its emitter follows the bases and the LO like sec_p} 820 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 100 0 1 {name=Qreplica_n model=npn13G2 spiceprefix=X Nx=1}
T {the other half of the replica pair, 50 uA each} 1300 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 230 0 0 {name=Rreplica model=rppd spiceprefix=X m=1 b=0 w=2u l=4.8u body=vss}
T {about 640 ohm: drops the Vbe that the replica saves at a tenth of the quad's current density, so Mreplica's drain sits on the tail's} 1120 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 320 0 0 {name=Mreplica w=20u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05}
T {one tail finger at the tail's own drain voltage: the bias loop sets its gate for 100 uA, so the tail copies it at every corner and LO level} 1160 300 0 0 0.2 0.2 {}
N 1020 70 1020 20 {}
N 1020 20 1180 20 {}
N 1180 70 1180 20 {}
N 1180 20 1500 20 {}
N 1020 100 1180 100 {}
N 1100 100 1100 60 {}
C {lab_pin.sym} 1100 60 1 0 {name=l9 sig_type=std_logic lab=vss}
N 1020 130 1020 170 {}
N 1020 170 1100 170 {}
N 1100 170 1180 170 {}
N 1180 130 1180 170 {}
N 1100 170 1100 200 {}
C {lab_wire.sym} 1180 170 0 0 {name=l10 sig_type=std_logic lab=replica_emitter}
N 1100 260 1100 290 {}
C {lab_wire.sym} 1100 270 0 1 {name=l11 sig_type=std_logic lab=replica_drain}
N 980 100 940 100 {}
C {lab_pin.sym} 940 100 0 0 {name=l12 sig_type=std_logic lab=base_p}
N 1220 100 1260 100 {}
C {lab_pin.sym} 1260 100 0 1 {name=l13 sig_type=std_logic lab=base_n}
N 1060 320 900 320 {}
N 1100 350 1100 400 {}
N 1100 320 1140 320 {}
N 1140 320 1140 400 {}
N 560 -40 560 400 {}
N 620 -40 620 400 {}
N 120 400 160 400 {}
N 160 400 560 400 {}
N 560 400 620 400 {}
N 620 400 1100 400 {}
N 1100 400 1140 400 {}
N 1140 400 1500 400 {}
