v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dufband_ifbuf: IF buffer, current-reused source follower over common source} -1300 -760 0 0 0.2 0.2 {}
C {iopin.sym} -1300 -600 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1300 400 0 1 {name=p2 lab=vss}
C {ipin.sym} 300 -100 0 0 {name=p3 lab=in_p}
C {ipin.sym} 300 250 0 0 {name=p4 lab=in_n}
C {opin.sym} 1400 -60 0 0 {name=p5 lab=out}
C {opin.sym} -260 -400 0 0 {name=p6 lab=vcs}
C {iopin.sym} -1300 -200 0 1 {name=p7 lab=ibias}
C {ipin.sym} -1300 -300 0 0 {name=p8 lab=bias_en}
C {ipin.sym} -160 -380 0 0 {name=p9 lab=bias_en_n}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -480 0 1 {name=Mreference l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=9.1p ad=7.6p ps=53.64u pd=43.04u}
T {takes the 100 uA sunk at ibias; long and wide
for 0.2 V Vdsat and low output conductance} -1010 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -480 0 0 {name=Mmirror l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=9.1p ad=7.6p ps=53.64u pd=43.04u}
T {copies 100 uA into the replica; matches
Mreference} -740 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -480 0 0 {name=Mreference_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {pulls the mirror gates to vdd when off; minimum
size} -1300 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1040 -300 0 0 {name=Mreference_switch l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.3p ad=3.8p ps=32.12u pd=21.52u}
T {opens the reference path when off; wide for a 35
mV drop at 100 uA, so that ibias stays at 0.4 V
or more} -960 -260 0 0 0.2 0.2 {}
N -1020 -480 -1050 -480 {}
N -1050 -480 -1050 -510 {}
N -1050 -510 -1020 -510 {}
N -1020 -510 -1020 -600 {}
N -780 -480 -750 -480 {}
N -750 -480 -750 -510 {}
N -750 -510 -780 -510 {}
N -780 -510 -780 -600 {}
N -1180 -480 -1150 -480 {}
N -1150 -480 -1150 -510 {}
N -1150 -510 -1180 -510 {}
N -1180 -510 -1180 -600 {}
N -980 -480 -900 -480 {}
N -900 -480 -820 -480 {}
N -900 -480 -900 -420 {}
N -900 -420 -1020 -420 {}
N -1020 -420 -1020 -450 {}
N -1180 -450 -1180 -420 {}
N -1180 -420 -1020 -420 {}
N -1020 -420 -1020 -330 {}
C {lab_wire.sym} -1020 -420 0 1 {name=l1 sig_type=std_logic lab=reference_gate}
N -1020 -270 -1020 -200 {}
N -1020 -200 -1300 -200 {}
N -1020 -300 -990 -300 {}
C {lab_pin.sym} -990 -300 0 1 {name=l2 sig_type=std_logic lab=vss}
N -1060 -300 -1240 -300 {}
N -1240 -300 -1300 -300 {}
N -1220 -480 -1240 -480 {}
N -1240 -480 -1240 -300 {}
C {sg13g2_pr/cap_cpara.sym} -900 -330 0 0 {name=Cwire_reference model=cparasitic C=5f spiceprefix=X}
T {5f: mirror gate route} -880 -360 0 0 0.2 0.2 {}
N -900 -360 -900 -420 {}
N -900 -300 -900 400 {}
N -780 -450 -780 -400 {}
N -780 -400 -640 -400 {}
N -640 -400 -620 -400 {}
N -620 -400 -540 -400 {}
N -540 -400 -400 -400 {}
C {lab_wire.sym} -640 -400 0 1 {name=l3 sig_type=std_logic lab=vcs_replica}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 -300 0 1 {name=Mreplica_follower l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {one follower finger, 1/90 of Mfollower, 100 uA} -470 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 -100 0 0 {name=Mreplica_common_source l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.612p ad=0.612p ps=4.28u pd=4.28u}
T {one CS finger, 1/90 of Mcommon_source; its drain
follows the stack output} -470 -170 0 0 0.2 0.2 {}
N -540 -400 -540 -330 {}
N -540 -270 -540 -200 {}
N -540 -200 -540 -130 {}
N -620 -400 -620 -100 {}
N -620 -100 -580 -100 {}
N -500 -300 -460 -300 {}
C {lab_pin.sym} -460 -300 0 1 {name=l4 sig_type=std_logic lab=follower_bias}
N -540 -300 -570 -300 {}
C {lab_pin.sym} -570 -300 0 0 {name=l5 sig_type=std_logic lab=vss}
N -540 -100 -510 -100 {}
N -510 -100 -510 -70 {}
N -510 -70 -540 -70 {}
N -540 -70 -540 400 {}
C {lab_wire.sym} -540 -200 0 0 {name=l6 sig_type=std_logic lab=replica_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -150 0 0 {name=Mvcs_off l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {pulls vcs and so the CS gate to vss when off} -900 -120 0 0 0.2 0.2 {}
N -680 -400 -680 -180 {}
N -720 -150 -760 -150 {}
C {lab_pin.sym} -760 -150 0 0 {name=l7 sig_type=std_logic lab=bias_en_n}
N -680 -150 -650 -150 {}
N -650 -150 -650 -120 {}
N -650 -120 -680 -120 {}
N -680 -120 -680 400 {}
C {sg13g2_pr/cap_cpara.sym} -640 30 0 0 {name=Cwire_vcs model=cparasitic C=5f spiceprefix=X}
T {5f: replica node and vcs route} -630 60 0 0 0.2 0.2 {}
N -640 -400 -640 -300 {}
N -640 -300 -640 0 {}
N -640 60 -640 400 {}
C {sg13g2_pr/cap_cpara.sym} -470 -40 0 0 {name=Cwire_replica model=cparasitic C=2f spiceprefix=X}
T {2f: replica mid node} -450 -40 0 0 0.2 0.2 {}
N -540 -200 -470 -200 {}
N -470 -200 -470 -70 {}
N -470 -10 -470 400 {}
C {sg13g2_pr/rppd.sym} -370 -400 3 0 {name=Rtap w=0.5u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {2.2 k: feeds the coil centre tap, keeps the replica off the IF signal} -420 -450 0 0 0.2 0.2 {}
N -340 -400 -260 -400 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -480 0 0 {name=Mbias_on l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {sets the follower bias to vdd when on; carries
no DC current} 60 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=Mbias_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {pulls the follower bias to vss when off; minimum
size} 60 -250 0 0 0.2 0.2 {}
N 20 -480 50 -480 {}
N 50 -480 50 -510 {}
N 50 -510 20 -510 {}
N 20 -510 20 -600 {}
N 20 -280 50 -280 {}
N 50 -280 50 -250 {}
N 50 -250 20 -250 {}
N 20 -250 20 400 {}
N -20 -480 -60 -480 {}
N -60 -480 -60 -380 {}
N -60 -380 -60 -280 {}
N -60 -280 -20 -280 {}
N -60 -380 -160 -380 {}
N 20 -450 20 -380 {}
N 20 -380 20 -310 {}
N 20 -380 160 -380 {}
N 160 -380 260 -380 {}
C {lab_wire.sym} 160 -380 0 0 {name=l8 sig_type=std_logic lab=follower_bias}
C {sg13g2_pr/cap_cpara.sym} 160 -130 0 0 {name=Cwire_bias model=cparasitic C=2f spiceprefix=X}
T {2f: follower bias route} 180 -140 0 0 0.2 0.2 {}
N 160 -380 160 -160 {}
N 160 -100 160 400 {}
C {sg13g2_pr/rppd.sym} 260 -330 0 0 {name=Rbias w=0.5e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {2.2 kohm: 2.4 ns with Cinput, high-pass corner
near 70 MHz} 280 -345 0 0 0.2 0.2 {}
N 260 -380 260 -360 {}
C {sg13g2_pr/cap_cpara.sym} 360 0 0 0 {name=Cwire_in_p model=cparasitic C=15f spiceprefix=X}
T {15f: Cinput bottom plate and route} 375 20 0 0 0.2 0.2 {}
N 300 -100 360 -100 {}
N 360 -100 480 -100 {}
N 360 -100 360 -30 {}
N 360 30 360 400 {}
C {sg13g2_pr/cap_cmim.sym} 510 -100 1 0 {name=Cinput model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {1.0 pF: 6x the follower gate load, passes 86 %
of the in_p signal} 440 -170 0 0 0.2 0.2 {}
N 480 -100 480 -100 {}
C {sg13g2_pr/rppd.sym} 610 -100 3 0 {name=Rstop model=rppd body=vss spiceprefix=X w=4e-6 l=0.5e-6 b=0 m=1}
T {about 40 ohm gate stopper: without it the follower, driven through the core's
10 pH IF routes, oscillated near 90 GHz with the drawn arrays} 560 -60 0 0 0.2 0.2 {}
N 540 -100 580 -100 {}
C {lab_wire.sym} 560 -100 0 0 {name=l9 sig_type=std_logic lab=follower_input}
N 640 -100 700 -100 {}
N 260 -300 260 -250 {}
N 260 -250 700 -250 {}
N 700 -250 700 -100 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=Mfollower l=0.13u w=360u ng=90 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=68.4p ad=69.6p ps=394.2u pd=402.8u}
T {9.2 mA at 0.17 V overdrive, 86 mS; wide so that
its Vgs leaves Mcommon_source 0.13 V of margin
at ss -40 C 1.08 V; vdd diffusions at the finger
ends} 860 -200 0 0 0.2 0.2 {}
N 700 -100 780 -100 {}
C {lab_wire.sym} 700 -100 0 0 {name=l10 sig_type=std_logic lab=follower_gate}
C {sg13g2_pr/cap_cpara.sym} 700 60 0 0 {name=Cwire_follower model=cparasitic C=5f spiceprefix=X}
T {5f: follower gate fingers} 710 100 0 0 0.2 0.2 {}
N 700 -100 700 30 {}
N 700 90 700 400 {}
N 820 -130 820 -600 {}
N 820 -100 850 -100 {}
C {lab_pin.sym} 850 -100 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 150 0 0 {name=Mcommon_source l=0.13u w=162u ng=90 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=31.32p ad=30.78p ps=200.4u pd=196.2u}
T {9.2 mA at 0.27 V overdrive, 64 mS; narrowest
width that keeps 0.1 V of margin at ss and 0.5
V/V of gain, 1.8 um fingers} 860 180 0 0 0.2 0.2 {}
N 820 -70 820 30 {}
N 820 30 820 120 {}
C {lab_wire.sym} 820 30 0 1 {name=l12 sig_type=std_logic lab=stack_out}
N 820 150 850 150 {}
N 850 150 850 180 {}
N 850 180 820 180 {}
N 820 180 820 400 {}
N 300 250 600 250 {}
N 600 250 760 250 {}
N 760 250 760 150 {}
N 760 150 780 150 {}
C {sg13g2_pr/cap_cpara.sym} 600 310 0 0 {name=Cwire_in_n model=cparasitic C=10f spiceprefix=X}
T {10f: CS gate route} 470 330 0 0 0.2 0.2 {}
N 600 250 600 280 {}
N 600 340 600 400 {}
N 820 30 1000 30 {}
N 1000 30 1100 30 {}
C {sg13g2_pr/cap_cpara.sym} 1000 110 0 0 {name=Cwire_stack model=cparasitic C=30f spiceprefix=X}
T {30f: stack node, Coutput bottom plate} 1015 140 0 0 0.2 0.2 {}
N 1000 30 1000 80 {}
N 1000 140 1000 400 {}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=Coutput model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
T {4.1 pF: 5.6 ohm against the 50 ohm load at 7
GHz; bottom plate on the stack side} 1120 -90 0 0 0.2 0.2 {}
N 1100 30 1100 30 {}
N 1100 -30 1100 -60 {}
N 1100 -60 1250 -60 {}
N 1250 -60 1400 -60 {}
C {sg13g2_pr/cap_cpara.sym} 1250 30 0 0 {name=Cwire_out model=cparasitic C=10f spiceprefix=X}
T {10f: output route to the pad} 1265 60 0 0 0.2 0.2 {}
N 1250 -60 1250 0 {}
N 1250 60 1250 400 {}
N -1300 -600 -1180 -600 {}
N -1180 -600 -1020 -600 {}
N -1020 -600 -780 -600 {}
N -780 -600 20 -600 {}
N 20 -600 820 -600 {}
N 820 -600 1400 -600 {}
N -1300 400 -900 400 {}
N -900 400 -680 400 {}
N -680 400 -640 400 {}
N -640 400 -540 400 {}
N -540 400 -470 400 {}
N -470 400 20 400 {}
N 20 400 160 400 {}
N 160 400 360 400 {}
N 360 400 600 400 {}
N 600 400 700 400 {}
N 700 400 820 400 {}
N 820 400 1000 400 {}
N 1000 400 1250 400 {}
N 1250 400 1400 400 {}
