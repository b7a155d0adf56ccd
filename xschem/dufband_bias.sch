v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dufband_bias: mixer bias generator with power-down} -1400 -900 0 0 0.2 0.2 {}
C {iopin.sym} -1400 -700 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1400 500 0 1 {name=p2 lab=vss}
C {iopin.sym} -1400 -300 0 0 {name=p3 lab=iref}
C {ipin.sym} -1400 -500 0 0 {name=p4 lab=bias_en}
C {ipin.sym} -1400 -440 0 0 {name=p5 lab=bias_en_n}
C {opin.sym} 1000 0 0 0 {name=p6 lab=vb_gm}
C {opin.sym} 1400 -420 0 0 {name=p7 lab=vb_quad}
C {opin.sym} 3000 -100 0 0 {name=p8 lab=vg_tail}
C {opin.sym} 3000 -220 0 0 {name=p9 lab=vg_loop}
C {iopin.sym} 2000 -400 0 1 {name=p10 lab=tail_sense}
C {iopin.sym} -300 150 0 0 {name=p11 lab=ibuf}
N -1400 -500 -1340 -500 {}
C {lab_pin.sym} -1340 -500 0 1 {name=l1 sig_type=std_logic lab=bias_en}
N -1400 -440 -1340 -440 {}
C {lab_pin.sym} -1340 -440 0 1 {name=l2 sig_type=std_logic lab=bias_en_n}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -200 0 0 {name=Mreference_switch_n l=0.13u w=60u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.44e-11 ad=1.44e-11 ps=8.144e-05 pd=8.144e-05}
T {passes iref when on; with its PMOS twin, under 0.06 V drop at ss -40 C} -1400 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -200 0 0 {name=Mreference_switch_p l=0.13u w=60u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.44e-11 ad=1.44e-11 ps=8.144e-05 pd=8.144e-05}
T {PMOS half of the iref gate, for overdrive at ff} -900 -270 0 0 0.2 0.2 {}
N -1400 -300 -1180 -300 {}
N -1180 -300 -1180 -230 {}
N -1180 -300 -880 -300 {}
N -880 -300 -880 -230 {}
N -1180 -170 -1180 -100 {}
N -1180 -100 -880 -100 {}
N -880 -100 -800 -100 {}
N -800 -100 -660 -100 {}
N -660 -100 -600 -100 {}
N -880 -170 -880 -100 {}
N -1220 -200 -1250 -200 {}
C {lab_pin.sym} -1250 -200 0 0 {name=l3 sig_type=std_logic lab=bias_en}
N -1180 -200 -1150 -200 {}
C {lab_pin.sym} -1150 -200 0 1 {name=l4 sig_type=std_logic lab=vss}
N -920 -200 -950 -200 {}
C {lab_pin.sym} -950 -200 0 0 {name=l5 sig_type=std_logic lab=bias_en_n}
N -880 -200 -850 -200 {}
C {lab_pin.sym} -850 -200 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -800 -100 0 1 {name=l7 sig_type=std_logic lab=reference}
C {sg13g2_pr/sg13_lv_nmos.sym} -820 50 0 0 {name=Mreference_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
T {pulls every NMOS gate to vss when off; minimum size} -1100 120 0 0 0.2 0.2 {}
N -800 -100 -800 20 {}
N -840 50 -870 50 {}
C {lab_pin.sym} -870 50 0 0 {name=l8 sig_type=std_logic lab=bias_en_n}
N -800 80 -800 500 {}
N -800 50 -770 50 {}
N -770 50 -770 80 {}
N -770 80 -800 80 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 50 0 0 {name=Mreference l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05}
T {sinks iref, 100 uA; 2 um long for low DIBL, the unit of every NMOS copy} -650 120 0 0 0.2 0.2 {}
N -600 -100 -600 20 {}
N -640 50 -660 50 {}
N -660 50 -660 -100 {}
N -600 80 -600 500 {}
N -600 50 -570 50 {}
N -570 50 -570 80 {}
N -570 80 -600 80 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 300 0 0 {name=Mcopy_buffer l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05}
T {sinks 100 uA from the IF buffer reference} -560 380 0 0 0.2 0.2 {}
N -380 330 -380 500 {}
N -380 300 -350 300 {}
N -350 300 -350 330 {}
N -350 330 -380 330 {}
N -420 300 -450 300 {}
C {lab_pin.sym} -450 300 0 0 {name=l9 sig_type=std_logic lab=reference}
N -380 270 -380 150 {}
N -380 150 -300 150 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -550 2 1 {name=Mmirror_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
T {pulls the mirror gate to vdd when off; minimum size} -560 -640 0 0 0.2 0.2 {}
N -380 -580 -380 -700 {}
N -380 -550 -350 -550 {}
N -350 -550 -350 -580 {}
N -350 -580 -380 -580 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -550 2 1 {name=Mmirror_reference l=1u w=40u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36e-11 ad=7.6e-12 ps=8.136e-05 pd=4.076e-05}
T {100 uA in 2 fingers of 20/1 um} -300 -620 0 0 0.2 0.2 {}
N -180 -580 -180 -700 {}
N -180 -550 -150 -550 {}
N -150 -550 -150 -580 {}
N -150 -580 -180 -580 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -550 2 1 {name=Mmirror_gm l=1u w=415u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=8.181e-11 ad=8.181e-11 ps=0.000443 pd=0.000443}
T {1.0 mA into four replica units, 250 uA each like a Gm emitter at 0.5 mA} 80 -620 0 0 0.2 0.2 {}
N 20 -580 20 -700 {}
N 20 -550 50 -550 {}
N 50 -550 50 -580 {}
N 50 -580 20 -580 {}
N -420 -550 -450 -550 {}
C {lab_pin.sym} -450 -550 0 0 {name=l10 sig_type=std_logic lab=bias_en}
N -220 -550 -240 -550 {}
N -240 -550 -240 -480 {}
N -380 -520 -380 -480 {}
N -380 -480 -240 -480 {}
N -240 -480 -180 -480 {}
N -180 -480 -60 -480 {}
N -60 -480 -60 -550 {}
N -60 -550 -20 -550 {}
N -180 -520 -180 -480 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 300 0 0 {name=Mcopy_mirror l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05}
T {100 uA into the PMOS mirror} -150 380 0 0 0.2 0.2 {}
N -180 330 -180 500 {}
N -180 300 -150 300 {}
N -150 300 -150 330 {}
N -150 330 -180 330 {}
N -220 300 -250 300 {}
C {lab_pin.sym} -250 300 0 0 {name=l11 sig_type=std_logic lab=reference}
N -180 -480 -180 270 {}
C {lab_wire.sym} -180 -480 0 1 {name=l12 sig_type=std_logic lab=mirror_gate}
N 20 -520 20 0 {}
N 20 0 60 0 {}
C {sg13g2_pr/npn13G2.sym} 100 100 0 0 {name=Qgm_replica1 model=npn13G2 spiceprefix=X Nx=1}
T {one of four separately drawn units: the kit draws each instance apart, so four average the Gm bias spread} -20 190 0 0 0.2 0.2 {}
N 120 70 120 0 {}
N 80 100 60 100 {}
N 60 100 60 0 {}
N 120 130 120 500 {}
N 120 100 150 100 {}
N 150 100 150 500 {}
C {sg13g2_pr/npn13G2.sym} 260 100 0 0 {name=Qgm_replica2 model=npn13G2 spiceprefix=X Nx=1}
T {replica unit} 240 160 0 0 0.2 0.2 {}
N 280 70 280 0 {}
N 240 100 220 100 {}
N 220 100 220 0 {}
N 280 130 280 500 {}
N 280 100 310 100 {}
N 310 100 310 500 {}
C {sg13g2_pr/npn13G2.sym} 420 100 0 0 {name=Qgm_replica3 model=npn13G2 spiceprefix=X Nx=1}
T {replica unit} 400 160 0 0 0.2 0.2 {}
N 440 70 440 0 {}
N 400 100 380 100 {}
N 380 100 380 0 {}
N 440 130 440 500 {}
N 440 100 470 100 {}
N 470 100 470 500 {}
C {sg13g2_pr/npn13G2.sym} 580 100 0 0 {name=Qgm_replica4 model=npn13G2 spiceprefix=X Nx=1}
T {replica unit} 560 160 0 0 0.2 0.2 {}
N 600 70 600 0 {}
N 560 100 540 100 {}
N 540 100 540 0 {}
N 600 130 600 500 {}
N 600 100 630 100 {}
N 630 100 630 500 {}
N 60 0 120 0 {}
N 120 0 220 0 {}
N 220 0 280 0 {}
N 280 0 380 0 {}
N 380 0 440 0 {}
N 440 0 540 0 {}
N 540 0 600 0 {}
N 600 0 640 0 {}
C {lab_wire.sym} 60 0 0 0 {name=l13 sig_type=std_logic lab=gm_replica}
C {sg13g2_pr/rppd.sym} 670 0 3 0 {name=Rgm_filter w=1e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {494 ohm: 1.6 mV drop from the Gm base current at ss 85 C; 1.5 ns pole with Cgm_filter} 620 -110 0 0 0.2 0.2 {}
N 640 0 640 0 {}
C {sg13g2_pr/cap_cmim.sym} 760 60 0 0 {name=Cgm_filter model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
T {2.0 pF: decouples the centre tap; 1 mA charges it in 2 ns} 780 40 0 0 0.2 0.2 {}
N 700 0 760 0 {}
N 760 0 860 0 {}
N 860 0 1000 0 {}
N 760 0 760 30 {}
N 760 90 760 500 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 160 0 0 {name=Mgm_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
T {pulls vb_gm and the replica to vss when off; minimum size} 890 150 0 0 0.2 0.2 {}
N 860 190 860 500 {}
N 860 160 890 160 {}
N 890 160 890 190 {}
N 890 190 860 190 {}
N 860 0 860 130 {}
N 820 160 790 160 {}
C {lab_pin.sym} 790 160 0 0 {name=l14 sig_type=std_logic lab=bias_en_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -550 2 1 {name=Mquad_on l=0.35u w=400u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=8.35e-11 ad=7.6e-11 ps=0.00045668 pd=0.00040608}
T {18 ohm at ss 85 C; the 0.35 um length holds its leakage at ff 85 C to 0.14 uA} 1180 -600 0 0 0.2 0.2 {}
N 1120 -580 1120 -700 {}
N 1120 -550 1150 -550 {}
N 1150 -550 1150 -580 {}
N 1150 -580 1120 -580 {}
N 1080 -550 1050 -550 {}
C {lab_pin.sym} 1050 -550 0 0 {name=l15 sig_type=std_logic lab=bias_en_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -250 0 0 {name=Mquad_off l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
T {pulls vb_quad and Cquad to vss when off} 1180 -240 0 0 0.2 0.2 {}
N 1120 -220 1120 500 {}
N 1120 -250 1150 -250 {}
N 1150 -250 1150 -220 {}
N 1150 -220 1120 -220 {}
N 1080 -250 1050 -250 {}
C {lab_pin.sym} 1050 -250 0 0 {name=l16 sig_type=std_logic lab=bias_en_n}
N 1120 -520 1120 -420 {}
N 1120 -420 1120 -280 {}
C {sg13g2_pr/cap_cmim.sym} 1260 -330 0 0 {name=Cquad model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
T {1.0 pF: decouples the quad bases} 1280 -320 0 0 0.2 0.2 {}
N 1120 -420 1260 -420 {}
N 1260 -420 1400 -420 {}
N 1260 -420 1260 -360 {}
N 1260 -300 1260 500 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -550 2 1 {name=Mloop_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
T {pulls loop_gate to vdd when off; minimum size} 1500 -640 0 0 0.2 0.2 {}
N 1720 -580 1720 -700 {}
N 1720 -550 1750 -550 {}
N 1750 -550 1750 -580 {}
N 1750 -580 1720 -580 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -550 2 1 {name=Mloop_diode l=1u w=320u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.68e-11 ad=6.08e-11 ps=0.0003667 pd=0.0003261}
T {weak inversion; its drain on loop_drain, held near Mloop_copy's by Mloop_cascode} 1700 -620 0 0 0.2 0.2 {}
N 1920 -580 1920 -700 {}
N 1920 -550 1950 -550 {}
N 1950 -550 1950 -580 {}
N 1950 -580 1920 -580 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -550 2 1 {name=Mloop_copy l=1u w=320u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.68e-11 ad=6.08e-11 ps=0.0003667 pd=0.0003261}
T {100 uA into the quad replica collectors} 2180 -620 0 0 0.2 0.2 {}
N 2120 -580 2120 -700 {}
N 2120 -550 2150 -550 {}
N 2150 -550 2150 -580 {}
N 2150 -580 2120 -580 {}
N 1680 -550 1650 -550 {}
C {lab_pin.sym} 1650 -550 0 0 {name=l17 sig_type=std_logic lab=bias_en}
N 1880 -550 1860 -550 {}
N 1860 -550 1860 -480 {}
N 1720 -520 1720 -480 {}
N 1720 -480 1860 -480 {}
N 1860 -480 1920 -480 {}
N 1920 -480 2040 -480 {}
N 2040 -480 2040 -550 {}
N 2040 -550 2080 -550 {}
N 1920 -520 1980 -520 {}
C {lab_pin.sym} 1980 -520 0 1 {name=l26 sig_type=std_logic lab=loop_drain}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -300 2 1 {name=Mloop_cascode l=0.2u w=320u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.38e-11 ad=6.08e-11 ps=0.00035276 pd=0.00033216}
T {holds Mloop_diode's drain one PMOS Vsg above reference, near tail_sense, the drain of Mloop_copy,
which one follower Vgs lifts above vg_loop: at ss -40 C the pair then copies at equal drain voltages.
Its gate is outside the loop; on vg_loop it latched the loop at ss -40 C. 32 fingers of 10 um for a
low Vsg (the kit's PMOS carries more per um in 10 um fingers than in 20 um); it sets no ratio,
but keep its fingers: in 16 of 20 um the tail rose 17 % at ss -40 C, in 8 of 40 um 2.6 times.
In power-down its gate oxide passes 42 nA at ff 85 C, which Mfollower_on more than saves.} 1290 -200 0 0 0.2 0.2 {}
N 1720 -330 1720 -360 {}
C {lab_pin.sym} 1720 -360 0 1 {name=l27 sig_type=std_logic lab=loop_drain}
N 1720 -300 1750 -300 {}
C {lab_pin.sym} 1750 -300 0 1 {name=l28 sig_type=std_logic lab=vdd}
N 1680 -300 1650 -300 {}
C {lab_pin.sym} 1650 -300 0 0 {name=l29 sig_type=std_logic lab=reference}
N 1720 -270 1720 -240 {}
C {lab_pin.sym} 1720 -240 0 1 {name=l30 sig_type=std_logic lab=loop_gate}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 300 0 0 {name=Mcopy_loop l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05}
T {100 uA into the tail loop mirror} 1700 380 0 0 0.2 0.2 {}
N 1920 330 1920 500 {}
N 1920 300 1950 300 {}
N 1950 300 1950 330 {}
N 1950 330 1920 330 {}
N 1880 300 1850 300 {}
C {lab_pin.sym} 1850 300 0 0 {name=l18 sig_type=std_logic lab=reference}
N 1920 -480 1920 270 {}
C {lab_wire.sym} 1920 -480 0 1 {name=l19 sig_type=std_logic lab=loop_gate}
N 2120 -520 2120 -400 {}
N 2120 -400 2200 -400 {}
N 2200 -400 2280 -400 {}
N 2280 -400 2340 -400 {}
N 2340 -400 2340 -300 {}
N 2120 -400 2000 -400 {}
C {sg13g2_pr/cap_cmim.sym} 2200 -300 0 0 {name=Cloop model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {0.6 pF: the loop dominant pole, well under the follower pole} 2020 -230 0 0 0.2 0.2 {}
N 2200 -400 2200 -330 {}
N 2200 -270 2200 500 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 -150 0 0 {name=Msense_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
T {pulls tail_sense to vss when off; minimum size} 2320 -90 0 0 0.2 0.2 {}
N 2280 -120 2280 500 {}
N 2280 -150 2310 -150 {}
N 2310 -150 2310 -120 {}
N 2310 -120 2280 -120 {}
N 2280 -400 2280 -180 {}
N 2240 -150 2210 -150 {}
C {lab_pin.sym} 2210 -150 0 0 {name=l20 sig_type=std_logic lab=bias_en_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -300 0 0 {name=Mfollower l=0.13u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.34e-11 ad=3.04e-11 ps=0.0001867 pd=0.0001661}
T {drives the tail gates from tail_sense less one low Vgs; weak inversion at 100 uA} 2440 -390 0 0 0.2 0.2 {}
N 2340 -300 2380 -300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -550 2 1 {name=Mfollower_on l=0.35u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05}
T {cuts the follower's off leakage when off, 0.59 uA at ff 85 C, to a few nA;
under 50 mV across it at 100 uA} 2470 -640 0 0 0.2 0.2 {}
N 2420 -580 2420 -700 {}
N 2420 -550 2450 -550 {}
N 2450 -550 2450 -580 {}
N 2450 -580 2420 -580 {}
N 2380 -550 2350 -550 {}
C {lab_pin.sym} 2350 -550 0 0 {name=l31 sig_type=std_logic lab=bias_en_n}
N 2420 -520 2420 -330 {}
C {lab_wire.sym} 2420 -450 0 1 {name=l32 sig_type=std_logic lab=follower_drain}
N 2420 -300 2450 -300 {}
C {lab_pin.sym} 2450 -300 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2120 -400 0 0 {name=l22 sig_type=std_logic lab=tail_sense}
C {sg13g2_pr/rppd.sym} 2770 -100 3 0 {name=Rtail_filter w=2e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {about 300 ohm: keeps the tail gates off the follower with a sub-ns pole} 2700 -165 0 0 0.2 0.2 {}
N 2420 -270 2420 -100 {}
N 2420 -100 2480 -100 {}
N 2480 -100 2640 -100 {}
N 2640 -100 2740 -100 {}
C {lab_wire.sym} 2640 -100 0 0 {name=l23 sig_type=std_logic lab=vg_loop}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=Mcopy_follower l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05}
T {100 uA, two copy units: the follower drives the 800 um tail's gate, about 3.6 pF.
At 25 uA its output pole sat below the replica loop's crossover, and the loop rang
for about 17 ns after the LO started; at 100 uA it settles within 0.2 % in 5 ns.} 2040 380 0 0 0.2 0.2 {}
N 2420 330 2420 500 {}
N 2420 300 2450 300 {}
N 2450 300 2450 330 {}
N 2450 330 2420 330 {}
N 2380 300 2350 300 {}
C {lab_pin.sym} 2350 300 0 0 {name=l24 sig_type=std_logic lab=reference}
N 2420 -100 2420 270 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 80 0 0 {name=Mloop_gate_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
T {pulls vg_loop to vss when off; minimum size} 2510 120 0 0 0.2 0.2 {}
N 2480 110 2480 500 {}
N 2480 80 2510 80 {}
N 2510 80 2510 110 {}
N 2510 110 2480 110 {}
N 2480 -100 2480 50 {}
N 2440 80 2410 80 {}
C {lab_pin.sym} 2410 80 0 0 {name=l25 sig_type=std_logic lab=bias_en_n}
N 2640 -100 2640 -220 {}
N 2640 -220 3000 -220 {}
N 2800 -100 2880 -100 {}
N 2880 -100 3000 -100 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 80 0 0 {name=Mtail_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
T {pulls vg_tail to vss when off; minimum size} 2910 120 0 0 0.2 0.2 {}
N 2880 110 2880 500 {}
N 2880 80 2910 80 {}
N 2910 80 2910 110 {}
N 2910 110 2880 110 {}
N 2880 -100 2880 50 {}
N 2840 80 2810 80 {}
C {lab_pin.sym} 2810 80 0 0 {name=l26 sig_type=std_logic lab=bias_en_n}
N -1400 -700 -380 -700 {}
N -380 -700 -180 -700 {}
N -180 -700 20 -700 {}
N 20 -700 1120 -700 {}
N 1120 -700 1720 -700 {}
N 1720 -700 1920 -700 {}
N 1920 -700 2120 -700 {}
N 2120 -700 2420 -700 {}
N 2420 -700 3000 -700 {}
N -1400 500 -800 500 {}
N -800 500 -600 500 {}
N -600 500 -380 500 {}
N -380 500 -180 500 {}
N -180 500 120 500 {}
N 120 500 150 500 {}
N 150 500 280 500 {}
N 280 500 310 500 {}
N 310 500 440 500 {}
N 440 500 470 500 {}
N 470 500 600 500 {}
N 600 500 630 500 {}
N 630 500 760 500 {}
N 760 500 860 500 {}
N 860 500 1120 500 {}
N 1120 500 1260 500 {}
N 1260 500 1920 500 {}
N 1920 500 2200 500 {}
N 2200 500 2280 500 {}
N 2280 500 2420 500 {}
N 2420 500 2480 500 {}
N 2480 500 2880 500 {}
N 2880 500 3000 500 {}
