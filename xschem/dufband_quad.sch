v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switching quad with tail} -400 -520 0 0 0.5 0.5 {}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=sec_p}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=sec_n}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=tail}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=lo_p}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=lo_n}
C {opin.sym} -400 -280 0 0 {name=p6 lab=if_p}
C {opin.sym} -400 -260 0 0 {name=p7 lab=if_n}
C {ipin.sym} -400 -240 0 0 {name=p8 lab=vb_quad}
C {ipin.sym} -400 -220 0 0 {name=p9 lab=vg_tail}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=vg_loop}
C {iopin.sym} -400 -180 0 0 {name=p12 lab=tail_sense}
C {iopin.sym} -400 -160 0 0 {name=p10 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 -30 0 1 {name=l12 lab=if_p}
C {lab_pin.sym} -20 0 0 0 {name=l13 lab=base_p}
C {lab_pin.sym} 20 30 0 1 {name=l14 lab=sec_p}
C {lab_pin.sym} 20 0 0 1 {name=l15 lab=vss}
T {Nx=2: 1 mA at rest with 30 mV less Vbe for the tail} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 280 -30 0 1 {name=l18 lab=if_n}
C {lab_pin.sym} 240 0 0 0 {name=l19 lab=base_n}
C {lab_pin.sym} 280 30 0 1 {name=l20 lab=sec_p}
C {lab_pin.sym} 280 0 0 1 {name=l21 lab=vss}
T {Nx=2: 1 mA at rest with 30 mV less Vbe for the tail} 300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 540 -30 0 1 {name=l24 lab=if_p}
C {lab_pin.sym} 500 0 0 0 {name=l25 lab=base_n}
C {lab_pin.sym} 540 30 0 1 {name=l26 lab=sec_n}
C {lab_pin.sym} 540 0 0 1 {name=l27 lab=vss}
T {Nx=2: 1 mA at rest with 30 mV less Vbe for the tail} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 780 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 800 -30 0 1 {name=l30 lab=if_n}
C {lab_pin.sym} 760 0 0 0 {name=l31 lab=base_p}
C {lab_pin.sym} 800 30 0 1 {name=l32 lab=sec_n}
C {lab_pin.sym} 800 0 0 1 {name=l33 lab=vss}
T {Nx=2: 1 mA at rest with 30 mV less Vbe for the tail} 820 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M1 w=800u l=0.5u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.58e-10 ad=1.52e-10 ps=0.0008558 pd=0.0008152}
C {lab_pin.sym} 1060 -30 0 1 {name=l36 lab=tail}
C {lab_pin.sym} 1020 0 0 0 {name=l37 lab=vg_tail}
C {lab_pin.sym} 1060 30 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l39 lab=vss}
T {800u/0.5u in 20 um fingers: 40 copies of Mreplica, about 4 mA} 1080 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=R1 model=rppd spiceprefix=X m=1 b=0 w=0.5u l=6u body=vss}
C {lab_pin.sym} 1300 -30 0 0 {name=l42 lab=vb_quad}
C {lab_pin.sym} 1300 30 0 0 {name=l43 lab=base_p}
T {3.2 k: base feed, LO sees it open} 1340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R2 model=rppd spiceprefix=X m=1 b=0 w=0.5u l=6u body=vss}
C {lab_pin.sym} 0 230 0 0 {name=l46 lab=vb_quad}
C {lab_pin.sym} 0 290 0 0 {name=l47 lab=base_n}
T {3.2 k: base feed, LO sees it open} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 260 0 0 {name=C1 model=cap_cmim spiceprefix=X m=1 w=8u l=8u}
C {lab_pin.sym} 260 230 0 0 {name=l50 lab=lo_p}
C {lab_pin.sym} 260 290 0 0 {name=l51 lab=base_p}
T {96 fF: divider puts 0.15 to 0.2 V on the base} 300 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 260 0 0 {name=C2 model=cap_cmim spiceprefix=X m=1 w=8u l=8u}
C {lab_pin.sym} 520 230 0 0 {name=l54 lab=lo_n}
C {lab_pin.sym} 520 290 0 0 {name=l55 lab=base_n}
T {96 fF: divider puts 0.15 to 0.2 V on the base} 560 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 260 0 0 {name=R3 model=rppd spiceprefix=X m=1 b=0 w=4.5u l=0.6u body=vss}
C {lab_pin.sym} 780 230 0 0 {name=l58 lab=lo_p}
C {lab_pin.sym} 780 290 0 0 {name=l59 lab=vss}
T {50 ohm LO termination} 820 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 260 0 0 {name=R4 model=rppd spiceprefix=X m=1 b=0 w=4.5u l=0.6u body=vss}
C {lab_pin.sym} 1040 230 0 0 {name=l62 lab=lo_n}
C {lab_pin.sym} 1040 290 0 0 {name=l63 lab=vss}
T {50 ohm LO termination} 1080 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 260 0 0 {name=C3 model=cap_cmim spiceprefix=X m=1 w=17.31u l=17.31u}
C {lab_pin.sym} 1300 230 0 0 {name=l66 lab=if_p}
C {lab_pin.sym} 1300 290 0 0 {name=l67 lab=vss}
T {450 fF to vss: 225 fF across for the IF with the drawn wiring, and the 2LO common mode path} 1340 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 260 0 0 {name=C4 model=cap_cmim spiceprefix=X m=1 w=17.31u l=17.31u}
C {lab_pin.sym} 1560 230 0 0 {name=l68 lab=if_n}
C {lab_pin.sym} 1560 290 0 0 {name=l69 lab=vss}
T {450 fF to vss, the other half} 1600 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=R5 model=rppd spiceprefix=X m=1 b=0 w=1u l=6.5u body=vss}
C {lab_pin.sym} 0 490 0 0 {name=l70 lab=if_p}
C {lab_pin.sym} 0 550 0 0 {name=l71 lab=if_n}
T {1.75 k: damps the IF pair, with the drawn array's switch loss, to a 1 dB band over 0.8 GHz} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1040 0 0 {name=Qreplica_p model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1010 0 1 {name=l100 lab=tail_sense}
C {lab_pin.sym} -20 1040 0 0 {name=l101 lab=base_p}
C {lab_pin.sym} 20 1070 0 1 {name=l102 lab=replica_emitter}
C {lab_pin.sym} 20 1040 0 1 {name=l103 lab=vss}
T {replica of the quad's p emitters: its emitter follows the bases and the LO like sec_p} 40 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 1040 0 0 {name=Qreplica_n model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 1010 0 1 {name=l104 lab=tail_sense}
C {lab_pin.sym} 240 1040 0 0 {name=l105 lab=base_n}
C {lab_pin.sym} 280 1070 0 1 {name=l106 lab=replica_emitter}
C {lab_pin.sym} 280 1040 0 1 {name=l107 lab=vss}
T {the other half of the replica pair, 50 uA each} 300 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1040 0 0 {name=Rreplica model=rppd spiceprefix=X m=1 b=0 w=2u l=4.8u body=vss}
C {lab_pin.sym} 520 1010 0 0 {name=l108 lab=replica_emitter}
C {lab_pin.sym} 520 1070 0 0 {name=l109 lab=replica_drain}
T {about 640 ohm: drops the Vbe that the replica saves at a tenth of the quad's current density, so Mreplica's drain sits on the tail's} 560 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1040 0 0 {name=Mreplica w=20u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05}
C {lab_pin.sym} 800 1010 0 1 {name=l110 lab=replica_drain}
C {lab_pin.sym} 760 1040 0 0 {name=l111 lab=vg_loop}
C {lab_pin.sym} 800 1070 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 800 1040 0 1 {name=l113 lab=vss}
T {one tail finger at the tail's own drain voltage: the bias loop sets its gate for 100 uA, so the tail copies it at every corner and LO level} 840 1080 0 0 0.2 0.2 {}
