v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -860 0 0 {name=p2 lab=vss}
C {iopin.sym} -700 -820 0 0 {name=p3 lab=iref}
C {ipin.sym} -700 -780 0 0 {name=p4 lab=bias_en}
C {ipin.sym} -700 -740 0 0 {name=p5 lab=bias_en_n}
C {opin.sym} -700 -700 0 0 {name=p6 lab=vb_gm}
C {opin.sym} -700 -660 0 0 {name=p7 lab=vb_quad}
C {opin.sym} -700 -620 0 0 {name=p8 lab=vg_tail}
C {opin.sym} -700 -580 0 0 {name=p9 lab=vg_loop}
C {iopin.sym} -700 -540 0 0 {name=p10 lab=tail_sense}
C {iopin.sym} -700 -500 0 0 {name=p11 lab=ibuf}
T {dufband_bias: mixer bias generator with power-down} -700 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -800 0 0 {name=Mreference_switch_n l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.29e-11 ad=1.14e-11 ps=7.516e-05 pd=6.456e-05}
C {lab_pin.sym} 20 -830 0 1 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 -800 0 0 {name=l2 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 20 -770 0 1 {name=l3 sig_type=std_logic lab=reference}
C {lab_pin.sym} 20 -800 0 1 {name=l4 sig_type=std_logic lab=vss}
T {passes iref when on; with its PMOS twin, under 0.06 V drop at ss -40 C} 90 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=Mreference_switch_p l=0.13u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.29e-11 ad=1.14e-11 ps=7.516e-05 pd=6.456e-05}
C {lab_pin.sym} 20 -630 0 1 {name=l5 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 -600 0 0 {name=l6 sig_type=std_logic lab=bias_en_n}
C {lab_pin.sym} 20 -570 0 1 {name=l7 sig_type=std_logic lab=reference}
C {lab_pin.sym} 20 -600 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {PMOS half of the iref gate, for overdrive at ff} 90 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=Mreference_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 20 -430 0 1 {name=l9 sig_type=std_logic lab=reference}
C {lab_pin.sym} -20 -400 0 0 {name=l10 sig_type=std_logic lab=bias_en_n}
C {lab_pin.sym} 20 -370 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -400 0 1 {name=l12 sig_type=std_logic lab=vss}
T {pulls every NMOS gate to vss when off; minimum size} 90 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=Mreference l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05}
C {lab_pin.sym} 20 -230 0 1 {name=l13 sig_type=std_logic lab=reference}
C {lab_pin.sym} -20 -200 0 0 {name=l14 sig_type=std_logic lab=reference}
C {lab_pin.sym} 20 -170 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {sinks iref, 100 uA; 2 um long for low DIBL, the unit of every NMOS copy} 90 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mcopy_mirror l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05}
C {lab_pin.sym} 20 -30 0 1 {name=l17 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} -20 0 0 0 {name=l18 sig_type=std_logic lab=reference}
C {lab_pin.sym} 20 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {100 uA into the PMOS mirror} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mcopy_buffer l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05}
C {lab_pin.sym} 20 170 0 1 {name=l21 sig_type=std_logic lab=ibuf}
C {lab_pin.sym} -20 200 0 0 {name=l22 sig_type=std_logic lab=reference}
C {lab_pin.sym} 20 230 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {sinks 100 uA from the IF buffer reference} 90 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Mcopy_loop l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05}
C {lab_pin.sym} 20 370 0 1 {name=l25 sig_type=std_logic lab=loop_gate}
C {lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=reference}
C {lab_pin.sym} 20 430 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l28 sig_type=std_logic lab=vss}
T {100 uA into the tail loop mirror} 90 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Mcopy_follower l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05}
C {lab_pin.sym} 20 570 0 1 {name=l29 sig_type=std_logic lab=vg_loop}
C {lab_pin.sym} -20 600 0 0 {name=l30 sig_type=std_logic lab=reference}
C {lab_pin.sym} 20 630 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l32 sig_type=std_logic lab=vss}
T {25 uA: the follower bias, small so that tail_sense sits low} 90 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -800 0 0 {name=Mmirror_reference l=1u w=40u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36e-11 ad=7.6e-12 ps=8.136e-05 pd=4.076e-05}
C {lab_pin.sym} 920 -830 0 1 {name=l33 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 880 -800 0 0 {name=l34 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 920 -770 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -800 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {100 uA in 8 fingers of 5/1 um} 990 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -600 0 0 {name=Mmirror_gm l=1u w=415u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=8.181e-11 ad=8.181e-11 ps=0.000443 pd=0.000443}
C {lab_pin.sym} 920 -630 0 1 {name=l37 sig_type=std_logic lab=gm_replica}
C {lab_pin.sym} 880 -600 0 0 {name=l38 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 920 -570 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -600 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {1.0 mA into four replica units, 250 uA each like a Gm emitter at 0.5 mA} 990 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=Mmirror_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 920 -430 0 1 {name=l41 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 880 -400 0 0 {name=l42 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 920 -370 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -400 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {pulls the mirror gate to vdd when off; minimum size} 990 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 -200 0 0 {name=Qgm_replica1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -230 0 1 {name=l45 sig_type=std_logic lab=gm_replica}
C {lab_pin.sym} 880 -200 0 0 {name=l46 sig_type=std_logic lab=gm_replica}
C {lab_pin.sym} 920 -170 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -200 0 1 {name=l48 sig_type=std_logic lab=vss}
T {one of four separately drawn units: the kit draws each instance apart, so four average the Gm bias spread} 990 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Qgm_replica2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -30 0 1 {name=l49 sig_type=std_logic lab=gm_replica}
C {lab_pin.sym} 880 0 0 0 {name=l50 sig_type=std_logic lab=gm_replica}
C {lab_pin.sym} 920 30 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l52 sig_type=std_logic lab=vss}
T {replica unit} 990 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 200 0 0 {name=Qgm_replica3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 170 0 1 {name=l53 sig_type=std_logic lab=gm_replica}
C {lab_pin.sym} 880 200 0 0 {name=l54 sig_type=std_logic lab=gm_replica}
C {lab_pin.sym} 920 230 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 200 0 1 {name=l56 sig_type=std_logic lab=vss}
T {replica unit} 990 180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 400 0 0 {name=Qgm_replica4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 370 0 1 {name=l57 sig_type=std_logic lab=gm_replica}
C {lab_pin.sym} 880 400 0 0 {name=l58 sig_type=std_logic lab=gm_replica}
C {lab_pin.sym} 920 430 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=l60 sig_type=std_logic lab=vss}
T {replica unit} 990 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -800 0 0 {name=Rgm_filter w=1e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -830 0 1 {name=l61 sig_type=std_logic lab=gm_replica}
C {lab_pin.sym} 1800 -770 0 1 {name=l62 sig_type=std_logic lab=vb_gm}
T {494 ohm: 1.6 mV drop from the Gm base current at ss 85 C; 1.5 ns pole with Cgm_filter} 1890 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -600 0 0 {name=Cgm_filter model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -630 0 1 {name=l63 sig_type=std_logic lab=vb_gm}
C {lab_pin.sym} 1800 -570 0 1 {name=l64 sig_type=std_logic lab=vss}
T {2.0 pF: decouples the centre tap; 1 mA charges it in 2 ns} 1890 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -400 0 0 {name=Mgm_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 1820 -430 0 1 {name=l65 sig_type=std_logic lab=vb_gm}
C {lab_pin.sym} 1780 -400 0 0 {name=l66 sig_type=std_logic lab=bias_en_n}
C {lab_pin.sym} 1820 -370 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -400 0 1 {name=l68 sig_type=std_logic lab=vss}
T {pulls vb_gm and the replica to vss when off; minimum size} 1890 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=Mquad_on l=0.35u w=400u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=8.2e-11 ad=7.6e-11 ps=0.0004482 pd=0.0004076}
C {lab_pin.sym} 1820 -230 0 1 {name=l69 sig_type=std_logic lab=vb_quad}
C {lab_pin.sym} 1780 -200 0 0 {name=l70 sig_type=std_logic lab=bias_en_n}
C {lab_pin.sym} 1820 -170 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -200 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {18 ohm at ss 85 C; the 0.35 um length holds its leakage at ff 85 C to 0.14 uA} 1890 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=Mquad_off l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 1820 -30 0 1 {name=l73 sig_type=std_logic lab=vb_quad}
C {lab_pin.sym} 1780 0 0 0 {name=l74 sig_type=std_logic lab=bias_en_n}
C {lab_pin.sym} 1820 30 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l76 sig_type=std_logic lab=vss}
T {pulls vb_quad and Cquad to vss when off} 1890 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 200 0 0 {name=Cquad model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 170 0 1 {name=l77 sig_type=std_logic lab=vb_quad}
C {lab_pin.sym} 1800 230 0 1 {name=l78 sig_type=std_logic lab=vss}
T {1.0 pF: decouples the quad bases} 1890 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -800 0 0 {name=Mloop_diode l=1u w=320u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.68e-11 ad=6.08e-11 ps=0.0003667 pd=0.0003261}
C {lab_pin.sym} 2720 -830 0 1 {name=l79 sig_type=std_logic lab=loop_gate}
C {lab_pin.sym} 2680 -800 0 0 {name=l80 sig_type=std_logic lab=loop_gate}
C {lab_pin.sym} 2720 -770 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 -800 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {weak inversion, so that Mloop_copy stays saturated with 0.1 V at ss -40 C} 2790 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -600 0 0 {name=Mloop_copy l=1u w=320u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.68e-11 ad=6.08e-11 ps=0.0003667 pd=0.0003261}
C {lab_pin.sym} 2720 -630 0 1 {name=l83 sig_type=std_logic lab=tail_sense}
C {lab_pin.sym} 2680 -600 0 0 {name=l84 sig_type=std_logic lab=loop_gate}
C {lab_pin.sym} 2720 -570 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 -600 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {100 uA into the quad replica collectors} 2790 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -400 0 0 {name=Mloop_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 2720 -430 0 1 {name=l87 sig_type=std_logic lab=loop_gate}
C {lab_pin.sym} 2680 -400 0 0 {name=l88 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 2720 -370 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 -400 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {pulls loop_gate to vdd when off; minimum size} 2790 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -200 0 0 {name=Mfollower l=0.13u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.34e-11 ad=3.04e-11 ps=0.0001867 pd=0.0001661}
C {lab_pin.sym} 2720 -230 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 -200 0 0 {name=l92 sig_type=std_logic lab=tail_sense}
C {lab_pin.sym} 2720 -170 0 1 {name=l93 sig_type=std_logic lab=vg_loop}
C {lab_pin.sym} 2720 -200 0 1 {name=l94 sig_type=std_logic lab=vss}
T {drives the tail gates from tail_sense less one low Vgs; weak inversion at 25 uA} 2790 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 0 0 0 {name=Cloop model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 -30 0 1 {name=l95 sig_type=std_logic lab=tail_sense}
C {lab_pin.sym} 2700 30 0 1 {name=l96 sig_type=std_logic lab=vss}
T {0.6 pF: the loop dominant pole, well under the follower pole} 2790 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 200 0 0 {name=Msense_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 2720 170 0 1 {name=l97 sig_type=std_logic lab=tail_sense}
C {lab_pin.sym} 2680 200 0 0 {name=l98 sig_type=std_logic lab=bias_en_n}
C {lab_pin.sym} 2720 230 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 200 0 1 {name=l100 sig_type=std_logic lab=vss}
T {pulls tail_sense to vss when off; minimum size} 2790 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 400 0 0 {name=Mloop_gate_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 2720 370 0 1 {name=l101 sig_type=std_logic lab=vg_loop}
C {lab_pin.sym} 2680 400 0 0 {name=l102 sig_type=std_logic lab=bias_en_n}
C {lab_pin.sym} 2720 430 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 400 0 1 {name=l104 sig_type=std_logic lab=vss}
T {pulls vg_loop to vss when off; minimum size} 2790 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 -800 0 0 {name=Rtail_filter w=2e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 -830 0 1 {name=l105 sig_type=std_logic lab=vg_loop}
C {lab_pin.sym} 3600 -770 0 1 {name=l106 sig_type=std_logic lab=vg_tail}
T {about 300 ohm: keeps the tail gates off the follower with a sub-ns pole} 3690 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -600 0 0 {name=Mtail_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 3620 -630 0 1 {name=l107 sig_type=std_logic lab=vg_tail}
C {lab_pin.sym} 3580 -600 0 0 {name=l108 sig_type=std_logic lab=bias_en_n}
C {lab_pin.sym} 3620 -570 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 -600 0 1 {name=l110 sig_type=std_logic lab=vss}
T {pulls vg_tail to vss when off; minimum size} 3690 -620 0 0 0.2 0.2 {}
