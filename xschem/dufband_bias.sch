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
C {iopin.sym} -700 -580 0 0 {name=p9 lab=ibuf}
T {dufband_bias: mixer bias generator with power-down} -700 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=Mreference_switch l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {lab_pin.sym} 20 -830 0 1 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 -770 0 1 {name=l2 sig_type=std_logic lab=reference}
C {lab_pin.sym} -20 -800 0 0 {name=l3 sig_type=std_logic lab=bias_en_n}
C {lab_pin.sym} 20 -800 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {opens the iref path when off; a PMOS, as an NMOS has no overdrive above one Vbe at 1.08 V; 50 mV drop} 90 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=Mreference_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 -630 0 1 {name=l5 sig_type=std_logic lab=reference}
C {lab_pin.sym} 20 -570 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -600 0 0 {name=l7 sig_type=std_logic lab=bias_en_n}
C {lab_pin.sym} 20 -600 0 1 {name=l8 sig_type=std_logic lab=vss}
T {pulls the npn bases to vss when off; minimum size} 90 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -400 0 0 {name=Qreference model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -430 0 1 {name=l9 sig_type=std_logic lab=reference}
C {lab_pin.sym} 20 -370 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -400 0 0 {name=l11 sig_type=std_logic lab=reference}
C {lab_pin.sym} 20 -400 0 1 {name=l12 sig_type=std_logic lab=vss}
T {sinks iref, 100 uA; Nx=1, the unit of the npn mirrors} 90 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -200 0 0 {name=Qcopy model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -230 0 1 {name=l13 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 20 -170 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -200 0 0 {name=l15 sig_type=std_logic lab=reference}
C {lab_pin.sym} 20 -200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {100 uA into the PMOS mirror, 1:1 with Qreference} 90 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Qibuf model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l17 sig_type=std_logic lab=ibuf}
C {lab_pin.sym} 20 30 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l19 sig_type=std_logic lab=reference}
C {lab_pin.sym} 20 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {sinks 100 uA from ibuf; an npn moves 2 % from 0.4 to 0.8 V, a tail unit 20 %} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -800 0 0 {name=Mmirror_reference l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=9.1p ad=7.6p ps=53.64u pd=43.04u}
C {lab_pin.sym} 920 -830 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -770 0 1 {name=l22 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 880 -800 0 0 {name=l23 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 920 -800 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {100 uA in 8 fingers of 5/1 um; low overdrive, as Mmirror_gm has 0.2 V above one Vbe at ss -40 C} 990 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -600 0 0 {name=Mmirror_gm l=1u w=103.8u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=20.4634p ad=20.4634p ps=117.0229u pd=117.0229u}
C {lab_pin.sym} 920 -630 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -570 0 1 {name=l26 sig_type=std_logic lab=gm_replica}
C {lab_pin.sym} 880 -600 0 0 {name=l27 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 920 -600 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {250 uA into the replica; width trimmed for 0.5 mA per Gm device at tt} 990 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=Mmirror_tail l=1u w=40.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=9.2138p ad=7.695p ps=54.265u pd=43.54u}
C {lab_pin.sym} 920 -430 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -370 0 1 {name=l30 sig_type=std_logic lab=tail_replica}
C {lab_pin.sym} 880 -400 0 0 {name=l31 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 920 -400 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {100 uA into the tail reference; width trimmed for 2.0 mA in the tail at tt} 990 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=Mmirror_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 920 -230 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -170 0 1 {name=l34 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 880 -200 0 0 {name=l35 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 920 -200 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {pulls the mirror gates to vdd when off; minimum size} 990 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 -800 0 0 {name=Qgm_replica model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 -830 0 1 {name=l37 sig_type=std_logic lab=gm_replica}
C {lab_pin.sym} 1820 -770 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 -800 0 0 {name=l39 sig_type=std_logic lab=gm_replica}
C {lab_pin.sym} 1820 -800 0 1 {name=l40 sig_type=std_logic lab=vss}
T {250 uA, Nx=1: the current per emitter of the Nx=2 Gm pair at 0.5 mA} 1890 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -600 0 0 {name=Rgm_filter w=1e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=494}
C {lab_pin.sym} 1800 -630 0 1 {name=l41 sig_type=std_logic lab=gm_replica}
C {lab_pin.sym} 1800 -570 0 1 {name=l42 sig_type=std_logic lab=vb_gm}
T {494 ohm: 1.6 mV drop from the Gm base current at ss 85 C; 1.5 ns pole with Cgm_filter} 1890 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -400 0 0 {name=Cgm_filter model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -430 0 1 {name=l43 sig_type=std_logic lab=vb_gm}
C {lab_pin.sym} 1800 -370 0 1 {name=l44 sig_type=std_logic lab=vss}
T {2.0 pF: decouples the centre tap; small, so that 250 uA charges it in 7 ns} 1890 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=Mgm_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1820 -230 0 1 {name=l45 sig_type=std_logic lab=vb_gm}
C {lab_pin.sym} 1820 -170 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 -200 0 0 {name=l47 sig_type=std_logic lab=bias_en_n}
C {lab_pin.sym} 1820 -200 0 1 {name=l48 sig_type=std_logic lab=vss}
T {pulls vb_gm and the replica to vss when off; minimum size} 1890 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -800 0 0 {name=Mtail_reference l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} 2720 -830 0 1 {name=l49 sig_type=std_logic lab=tail_drain}
C {lab_pin.sym} 2720 -770 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 -800 0 0 {name=l51 sig_type=std_logic lab=tail_replica}
C {lab_pin.sym} 2720 -800 0 1 {name=l52 sig_type=std_logic lab=vss}
T {one tail unit, 100 uA; the tail is 20 of these} 2790 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 -600 0 0 {name=Rtail_shift w=1e-6 l=6.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1766}
C {lab_pin.sym} 2700 -630 0 1 {name=l53 sig_type=std_logic lab=tail_replica}
C {lab_pin.sym} 2700 -570 0 1 {name=l54 sig_type=std_logic lab=tail_drain}
T {1766 ohm: holds the reference drain 0.18 V below its gate, near the 0.2 V of the tail drains} 2790 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 -400 0 0 {name=Rtail_filter w=1e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1509}
C {lab_pin.sym} 2700 -430 0 1 {name=l55 sig_type=std_logic lab=tail_replica}
C {lab_pin.sym} 2700 -370 0 1 {name=l56 sig_type=std_logic lab=vg_tail}
T {1509 ohm: 6 ns pole with Ctail_filter and the 1.5 pF of the 20 tail gates} 2790 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 -200 0 0 {name=Ctail_filter model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 -230 0 1 {name=l57 sig_type=std_logic lab=vg_tail}
C {lab_pin.sym} 2700 -170 0 1 {name=l58 sig_type=std_logic lab=vss}
T {1.0 pF: with the tail gates, holds vg_tail against the tail drain swing} 2790 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=Mtail_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2720 -30 0 1 {name=l59 sig_type=std_logic lab=vg_tail}
C {lab_pin.sym} 2720 30 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 0 0 0 {name=l61 sig_type=std_logic lab=bias_en_n}
C {lab_pin.sym} 2720 0 0 1 {name=l62 sig_type=std_logic lab=vss}
T {pulls vg_tail and the tail reference to vss when off; minimum size} 2790 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -800 0 0 {name=Mquad_on l=0.35u w=400u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=77.5p ad=76p ps=441u pd=430.4u}
C {lab_pin.sym} 3620 -830 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3620 -770 0 1 {name=l64 sig_type=std_logic lab=vb_quad}
C {lab_pin.sym} 3580 -800 0 0 {name=l65 sig_type=std_logic lab=bias_en_n}
C {lab_pin.sym} 3620 -800 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {18 ohm at ss 85 C; the 0.35 um length holds its leakage at ff 85 C to 0.14 uA} 3690 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -600 0 0 {name=Mquad_off l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 3620 -630 0 1 {name=l67 sig_type=std_logic lab=vb_quad}
C {lab_pin.sym} 3620 -570 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3580 -600 0 0 {name=l69 sig_type=std_logic lab=bias_en_n}
C {lab_pin.sym} 3620 -600 0 1 {name=l70 sig_type=std_logic lab=vss}
T {pulls vb_quad and Cquad to vss when off} 3690 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 -400 0 0 {name=Cquad model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 -430 0 1 {name=l71 sig_type=std_logic lab=vb_quad}
C {lab_pin.sym} 3600 -370 0 1 {name=l72 sig_type=std_logic lab=vss}
T {1.0 pF: decouples the quad bases} 3690 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4500 -800 0 0 {name=Cwire_reference model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4500 -830 0 1 {name=l73 sig_type=std_logic lab=reference}
C {lab_pin.sym} 4500 -770 0 1 {name=l74 sig_type=std_logic lab=vss}
T {5f: reference node: three npn bases} 4590 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4500 -640 0 0 {name=Cwire_mirror_gate model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4500 -670 0 1 {name=l75 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 4500 -610 0 1 {name=l76 sig_type=std_logic lab=vss}
T {10f: mirror gate route across three PMOS} 4590 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4500 -480 0 0 {name=Cwire_gm_replica model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4500 -510 0 1 {name=l77 sig_type=std_logic lab=gm_replica}
C {lab_pin.sym} 4500 -450 0 1 {name=l78 sig_type=std_logic lab=vss}
T {5f: replica node} 4590 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4500 -320 0 0 {name=Cwire_vb_gm model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4500 -350 0 1 {name=l79 sig_type=std_logic lab=vb_gm}
C {lab_pin.sym} 4500 -290 0 1 {name=l80 sig_type=std_logic lab=vss}
T {10f: route to the transformer centre tap} 4590 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4500 -160 0 0 {name=Cwire_tail_replica model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4500 -190 0 1 {name=l81 sig_type=std_logic lab=tail_replica}
C {lab_pin.sym} 4500 -130 0 1 {name=l82 sig_type=std_logic lab=vss}
T {5f: tail reference node} 4590 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4500 0 0 0 {name=Cwire_vg_tail model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4500 -30 0 1 {name=l83 sig_type=std_logic lab=vg_tail}
C {lab_pin.sym} 4500 30 0 1 {name=l84 sig_type=std_logic lab=vss}
T {10f: route to the tail gates} 4590 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4500 160 0 0 {name=Cwire_vb_quad model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4500 130 0 1 {name=l85 sig_type=std_logic lab=vb_quad}
C {lab_pin.sym} 4500 190 0 1 {name=l86 sig_type=std_logic lab=vss}
T {10f: route to the quad bases} 4590 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4500 320 0 0 {name=Cwire_iref model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4500 290 0 1 {name=l87 sig_type=std_logic lab=iref}
C {lab_pin.sym} 4500 350 0 1 {name=l88 sig_type=std_logic lab=vss}
T {5f: iref route from the pin} 4590 300 0 0 0.2 0.2 {}
