v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -860 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 -820 0 0 {name=p3 lab=in_p}
C {ipin.sym} -700 -780 0 0 {name=p4 lab=in_n}
C {opin.sym} -700 -740 0 0 {name=p5 lab=out}
C {opin.sym} -700 -700 0 0 {name=p6 lab=vcs}
C {iopin.sym} -700 -660 0 0 {name=p7 lab=ibias}
C {ipin.sym} -700 -620 0 0 {name=p8 lab=bias_en}
C {ipin.sym} -700 -580 0 0 {name=p9 lab=bias_en_n}
T {dufband_ifbuf: IF buffer, current-reused source follower over common source} -700 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -800 0 0 {name=Mfollower l=0.13u w=360u ng=90 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=68.4p ad=69.6p ps=394.2u pd=402.8u}
C {lab_pin.sym} 20 -830 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -770 0 1 {name=l102 sig_type=std_logic lab=stack_out}
C {lab_pin.sym} -20 -800 0 0 {name=l103 sig_type=std_logic lab=follower_gate}
C {lab_pin.sym} 20 -800 0 1 {name=l104 sig_type=std_logic lab=vss}
T {9.2 mA at 0.17 V overdrive, 86 mS; wide so that
its Vgs leaves Mcommon_source 0.13 V of margin
at ss -40 C 1.08 V; vdd diffusions at the finger
ends} 90 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=Mcommon_source l=0.13u w=162u ng=90 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=31.32p ad=30.78p ps=200.4u pd=196.2u}
C {lab_pin.sym} 20 -630 0 1 {name=l105 sig_type=std_logic lab=stack_out}
C {lab_pin.sym} 20 -570 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -600 0 0 {name=l107 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 20 -600 0 1 {name=l108 sig_type=std_logic lab=vss}
T {9.2 mA at 0.27 V overdrive, 64 mS; narrowest
width that keeps 0.1 V of margin at ss and 0.5
V/V of gain, 1.8 um fingers} 90 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=Mreplica_follower l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 -430 0 1 {name=l109 sig_type=std_logic lab=vcs_replica}
C {lab_pin.sym} 20 -370 0 1 {name=l110 sig_type=std_logic lab=replica_mid}
C {lab_pin.sym} -20 -400 0 0 {name=l111 sig_type=std_logic lab=follower_bias}
C {lab_pin.sym} 20 -400 0 1 {name=l112 sig_type=std_logic lab=vss}
T {one follower finger, 1/90 of Mfollower, 100 uA} 90 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=Mreplica_common_source l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.612p ad=0.612p ps=4.28u pd=4.28u}
C {lab_pin.sym} 20 -230 0 1 {name=l113 sig_type=std_logic lab=replica_mid}
C {lab_pin.sym} 20 -170 0 1 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -200 0 0 {name=l115 sig_type=std_logic lab=vcs_replica}
C {lab_pin.sym} 20 -200 0 1 {name=l116 sig_type=std_logic lab=vss}
T {one CS finger, 1/90 of Mcommon_source; its drain
follows the stack output} 90 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -800 0 0 {name=Mreference l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=9.1p ad=7.6p ps=53.64u pd=43.04u}
C {lab_pin.sym} 920 -770 0 1 {name=l117 sig_type=std_logic lab=reference_gate}
C {lab_pin.sym} 920 -830 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -800 0 0 {name=l119 sig_type=std_logic lab=reference_gate}
C {lab_pin.sym} 920 -800 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {takes the 100 uA sunk at ibias; long and wide
for 0.2 V Vdsat and low output conductance} 990 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -600 0 0 {name=Mmirror l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=9.1p ad=7.6p ps=53.64u pd=43.04u}
C {lab_pin.sym} 920 -570 0 1 {name=l121 sig_type=std_logic lab=vcs_replica}
C {lab_pin.sym} 920 -630 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -600 0 0 {name=l123 sig_type=std_logic lab=reference_gate}
C {lab_pin.sym} 920 -600 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {copies 100 uA into the replica; matches
Mreference} 990 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -400 0 0 {name=Mreference_switch l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} 920 -430 0 1 {name=l125 sig_type=std_logic lab=reference_gate}
C {lab_pin.sym} 920 -370 0 1 {name=l126 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 880 -400 0 0 {name=l127 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 920 -400 0 1 {name=l128 sig_type=std_logic lab=vss}
T {opens the reference path when off; wide for a 35
mV drop at 100 uA, so that ibias stays at 0.4 V
or more} 990 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=Mreference_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 920 -170 0 1 {name=l129 sig_type=std_logic lab=reference_gate}
C {lab_pin.sym} 920 -230 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -200 0 0 {name=l131 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 920 -200 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {pulls the mirror gates to vdd when off; minimum
size} 990 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -800 0 0 {name=Mvcs_off l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1820 -830 0 1 {name=l133 sig_type=std_logic lab=vcs_replica}
C {lab_pin.sym} 1820 -770 0 1 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 -800 0 0 {name=l135 sig_type=std_logic lab=bias_en_n}
C {lab_pin.sym} 1820 -800 0 1 {name=l136 sig_type=std_logic lab=vss}
T {pulls vcs and so the CS gate to vss when off} 1890 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -600 0 0 {name=Mbias_on l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1820 -570 0 1 {name=l137 sig_type=std_logic lab=follower_bias}
C {lab_pin.sym} 1820 -630 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -600 0 0 {name=l139 sig_type=std_logic lab=bias_en_n}
C {lab_pin.sym} 1820 -600 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {sets the follower bias to vdd when on; carries
no DC current} 1890 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -400 0 0 {name=Mbias_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1820 -430 0 1 {name=l141 sig_type=std_logic lab=follower_bias}
C {lab_pin.sym} 1820 -370 0 1 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 -400 0 0 {name=l143 sig_type=std_logic lab=bias_en_n}
C {lab_pin.sym} 1820 -400 0 1 {name=l144 sig_type=std_logic lab=vss}
T {pulls the follower bias to vss when off; minimum
size} 1890 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -200 0 0 {name=Rbias w=0.5e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -230 0 1 {name=l145 sig_type=std_logic lab=follower_bias}
C {lab_pin.sym} 1800 -170 0 1 {name=l146 sig_type=std_logic lab=follower_gate}
T {2.2 kohm: 2.4 ns with Cinput, high-pass corner
near 70 MHz} 1890 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 -800 0 0 {name=Cinput model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 -830 0 1 {name=l147 sig_type=std_logic lab=follower_input}
C {lab_pin.sym} 2700 -770 0 1 {name=l148 sig_type=std_logic lab=in_p}
T {1.0 pF: 6x the follower gate load, passes 86 %
of the in_p signal} 2790 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 -600 0 0 {name=Coutput model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 -630 0 1 {name=l149 sig_type=std_logic lab=out}
C {lab_pin.sym} 2700 -570 0 1 {name=l150 sig_type=std_logic lab=stack_out}
T {4.1 pF: 5.6 ohm against the 50 ohm load at 7
GHz; bottom plate on the stack side} 2790 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 -400 0 0 {name=Cwire_out model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2700 -430 0 1 {name=l151 sig_type=std_logic lab=out}
C {lab_pin.sym} 2700 -370 0 1 {name=l152 sig_type=std_logic lab=vss}
T {10f: output route to the pad} 2790 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 -240 0 0 {name=Cwire_stack model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2700 -270 0 1 {name=l153 sig_type=std_logic lab=stack_out}
C {lab_pin.sym} 2700 -210 0 1 {name=l154 sig_type=std_logic lab=vss}
T {30f: stack node, Coutput bottom plate} 2790 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 -80 0 0 {name=Cwire_follower model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2700 -110 0 1 {name=l155 sig_type=std_logic lab=follower_gate}
C {lab_pin.sym} 2700 -50 0 1 {name=l156 sig_type=std_logic lab=vss}
T {5f: follower gate fingers} 2790 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 80 0 0 {name=Cwire_in_p model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 2700 50 0 1 {name=l157 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 2700 110 0 1 {name=l158 sig_type=std_logic lab=vss}
T {15f: Cinput bottom plate and route} 2790 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 240 0 0 {name=Cwire_in_n model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2700 210 0 1 {name=l159 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 2700 270 0 1 {name=l160 sig_type=std_logic lab=vss}
T {10f: CS gate route} 2790 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 400 0 0 {name=Cwire_vcs model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2700 370 0 1 {name=l161 sig_type=std_logic lab=vcs_replica}
C {lab_pin.sym} 2700 430 0 1 {name=l162 sig_type=std_logic lab=vss}
T {5f: replica node and vcs route} 2790 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 560 0 0 {name=Cwire_replica model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2700 530 0 1 {name=l163 sig_type=std_logic lab=replica_mid}
C {lab_pin.sym} 2700 590 0 1 {name=l164 sig_type=std_logic lab=vss}
T {2f: replica mid node} 2790 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 720 0 0 {name=Cwire_reference model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2700 690 0 1 {name=l165 sig_type=std_logic lab=reference_gate}
C {lab_pin.sym} 2700 750 0 1 {name=l166 sig_type=std_logic lab=vss}
T {5f: mirror gate route} 2790 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 880 0 0 {name=Cwire_bias model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2700 850 0 1 {name=l167 sig_type=std_logic lab=follower_bias}
C {lab_pin.sym} 2700 910 0 1 {name=l168 sig_type=std_logic lab=vss}
T {2f: follower bias route} 2790 860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 700 0 0 {name=Rtap w=0.5u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 670 0 0 {name=l901 sig_type=std_logic lab=vcs_replica}
C {lab_pin.sym} 2400 730 0 0 {name=l902 sig_type=std_logic lab=vcs}
T {2.2 k: feeds the coil centre tap, keeps the replica off the IF signal} 2440 690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 -800 0 0 {name=Rstop model=rppd body=vss spiceprefix=X w=4e-6 l=0.5e-6 b=0 m=1}
C {lab_pin.sym} 3600 -830 0 1 {name=l170 sig_type=std_logic lab=follower_input}
C {lab_pin.sym} 3600 -770 0 1 {name=l171 sig_type=std_logic lab=follower_gate}
T {about 40 ohm gate stopper: without it the follower, driven through the core's
10 pH IF routes, oscillated near 90 GHz with the drawn arrays} 3690 -820 0 0 0.2 0.2 {}
