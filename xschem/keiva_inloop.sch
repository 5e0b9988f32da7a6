v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {keiva_inloop.sch -- common-gate input loop and its bias} -400 -560 0 0 0.4 0.4 {}
T {Common gate} -380 -470 0 0 0.3 0.3 {}
T {12 IB; the width raises gm7 and
with it the IN pole at 100 pF of sensor
no compensation on GN} -300 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -300 0 0 {name=M7 l=0.5u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 -270 0 1 {name=l1 lab=GX}
C {lab_pin.sym} -340 -300 0 0 {name=l2 lab=VB}
C {lab_pin.sym} -300 -330 0 1 {name=l3 lab=IN}
C {lab_pin.sym} -300 -300 0 1 {name=l4 lab=VDD}
T {GX compensation} -380 -200 0 0 0.3 0.3 {}
T {lead network with RB1: 5.5 pF keeps
34 dB at 100 kHz, and the zero near
10 MHz holds the margin at 100 pF} -260 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -320 -120 0 0 {name=C1 model=cap_cmim w=60.5e-6 l=60.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -320 -150 0 0 {name=l5 lab=GC}
C {lab_pin.sym} -320 -90 0 0 {name=l6 lab=VSS}
T {GX sink} 0 -470 0 0 0.3 0.3 {}
T {12 bias units; the cascode gate
is driven by the sink regulator} 80 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -360 0 0 {name=M9 l=0.5u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -390 0 1 {name=l7 lab=GX}
C {lab_pin.sym} 20 -360 0 0 {name=l8 lab=NCAS}
C {lab_pin.sym} 60 -330 0 1 {name=l9 lab=SINK}
C {lab_pin.sym} 60 -360 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -260 0 0 {name=M8 l=2u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -290 0 1 {name=l11 lab=SINK}
C {lab_pin.sym} 20 -260 0 0 {name=l12 lab=VBN}
C {lab_pin.sym} 60 -230 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 60 -260 0 1 {name=l14 lab=VSS}
T {Source into IN} 320 -470 0 0 0.3 0.3 {}
T {matches the sink, so MP7's
current never reaches OUT} 400 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -360 0 0 {name=M10 l=2u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -330 0 1 {name=l15 lab=SOURCE}
C {lab_pin.sym} 340 -360 0 0 {name=l16 lab=VBP}
C {lab_pin.sym} 380 -390 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 380 -360 0 1 {name=l18 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -260 0 0 {name=M11 l=0.5u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -290 0 1 {name=l19 lab=SOURCE}
C {lab_pin.sym} 340 -260 0 0 {name=l20 lab=PCAS}
C {lab_pin.sym} 380 -230 0 1 {name=l21 lab=IN}
C {lab_pin.sym} 380 -260 0 1 {name=l22 lab=VDD}
T {Cascode gates} 0 -100 0 0 0.3 0.3 {}
T {sink and source off while RSTS is high,
so the GX reset draws no current} 0 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 40 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 10 0 1 {name=l23 lab=NCAS}
C {lab_pin.sym} 20 40 0 0 {name=l24 lab=RSTSB}
C {lab_pin.sym} 60 70 0 1 {name=l25 lab=SG}
C {lab_pin.sym} 60 40 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 160 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 130 0 1 {name=l27 lab=NCAS}
C {lab_pin.sym} 20 160 0 0 {name=l28 lab=RSTS}
C {lab_pin.sym} 60 190 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 60 160 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 40 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 70 0 1 {name=l31 lab=PCAS}
C {lab_pin.sym} 340 40 0 0 {name=l32 lab=RSTS}
C {lab_pin.sym} 380 10 0 1 {name=l33 lab=VBPC}
C {lab_pin.sym} 380 40 0 1 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 160 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 130 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 340 160 0 0 {name=l36 lab=RSTSB}
C {lab_pin.sym} 380 190 0 1 {name=l37 lab=PCAS}
C {lab_pin.sym} 380 160 0 1 {name=l38 lab=VDD}
T {Reset switches} 660 -100 0 0 0.3 0.3 {}
T {IN clamp carries a 50 uA
sensor current at 75 mV} 760 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 40 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 10 0 1 {name=l39 lab=IN}
C {lab_pin.sym} 680 40 0 0 {name=l40 lab=RSTS}
C {lab_pin.sym} 720 70 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 720 40 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 160 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 130 0 1 {name=l43 lab=GX}
C {lab_pin.sym} 680 160 0 0 {name=l44 lab=RSTS}
C {lab_pin.sym} 720 190 0 1 {name=l45 lab=VXR}
C {lab_pin.sym} 720 160 0 1 {name=l46 lab=VSS}
T {wire load estimate} 620 -360 0 0 0.2 0.2 {}
C {capa.sym} 700 -300 0 0 {name=CW1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 -330 0 0 {name=l47 lab=GX}
C {lab_pin.sym} 700 -270 0 0 {name=l48 lab=VSS}
C {capa.sym} 820 -300 0 0 {name=CW2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 820 -330 0 0 {name=l49 lab=IN}
C {lab_pin.sym} 820 -270 0 0 {name=l50 lab=VSS}
C {iopin.sym} -560 -300 0 1 {name=p1 lab=VDD}
C {iopin.sym} -560 -280 0 1 {name=p2 lab=VSS}
C {iopin.sym} -560 -260 0 1 {name=p3 lab=IN}
C {iopin.sym} -560 -240 0 1 {name=p4 lab=GX}
C {iopin.sym} -560 -220 0 1 {name=p5 lab=VB}
C {iopin.sym} -560 -200 0 1 {name=p6 lab=VBN}
C {iopin.sym} -560 -180 0 1 {name=p7 lab=VBNC}
C {iopin.sym} -560 -160 0 1 {name=p8 lab=VBP}
C {iopin.sym} -560 -140 0 1 {name=p9 lab=VBPC}
C {iopin.sym} -560 -120 0 1 {name=p10 lab=ENIB}
C {iopin.sym} -560 -100 0 1 {name=p11 lab=RSTS}
C {iopin.sym} -560 -80 0 1 {name=p12 lab=RSTSB}
C {iopin.sym} -560 -60 0 1 {name=p13 lab=RSTF}
C {iopin.sym} -560 -40 0 1 {name=p14 lab=SA}
C {iopin.sym} -560 -20 0 1 {name=p15 lab=SG}
T {transmission gates: a single device
stays off near 0.3 V at -40 C} 160 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 40 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 10 0 1 {name=l51 lab=SG}
C {lab_pin.sym} 160 40 0 0 {name=l52 lab=RSTS}
C {lab_pin.sym} 200 70 0 1 {name=l53 lab=NCAS}
C {lab_pin.sym} 200 40 0 1 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 40 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 10 0 1 {name=l55 lab=PCAS}
C {lab_pin.sym} 480 40 0 0 {name=l56 lab=RSTSB}
C {lab_pin.sym} 520 70 0 1 {name=l57 lab=VBPC}
C {lab_pin.sym} 520 40 0 1 {name=l58 lab=VSS}
T {GX reset level} 900 -100 0 0 0.3 0.3 {}
T {0.4 VDD, on only while reset and enabled;
12 kOhm settles the GX node in 0.1 us} 900 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 40 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 10 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 920 40 0 0 {name=l60 lab=RSTSB}
C {lab_pin.sym} 960 70 0 1 {name=l61 lab=DIVIDER1}
C {lab_pin.sym} 960 40 0 1 {name=l62 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 160 0 0 {name=M21 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 130 0 1 {name=l63 lab=DIVIDER1}
C {lab_pin.sym} 920 160 0 0 {name=l64 lab=ENIB}
C {lab_pin.sym} 960 190 0 1 {name=l65 lab=DIVIDER2}
C {lab_pin.sym} 960 160 0 1 {name=l66 lab=VDD}
C {sg13g2_pr/rppd.sym} 1100 100 0 0 {name=R1 w=1e-6 l=118e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 70 0 0 {name=l67 lab=DIVIDER2}
C {lab_pin.sym} 1100 130 0 0 {name=l68 lab=VXR}
C {sg13g2_pr/rppd.sym} 1100 220 0 0 {name=R2 w=1e-6 l=82e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 190 0 0 {name=l69 lab=VXR}
C {lab_pin.sym} 1100 250 0 0 {name=l70 lab=VSS}
T {Sink regulator} 1300 -470 0 0 0.3 0.3 {}
T {Holds SINK at the bias unit's own drain level, so
the sink current stays within 0.1 uA over the GX swing.
A plain cascode lost 0.5 uA to 1.2 uA there.
Reset as the mirror regulators: the aux device is
diode-connected while RSTF is high, its sense plate
on SREF while RSTS is high} 1300 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -260 0 0 {name=M22 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -290 0 1 {name=l101 lab=SA}
C {lab_pin.sym} 1320 -260 0 0 {name=l102 lab=FS}
C {lab_pin.sym} 1360 -230 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1360 -260 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -260 0 0 {name=M23 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -290 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1480 -260 0 0 {name=l106 lab=VBP}
C {lab_pin.sym} 1520 -230 0 1 {name=l107 lab=SA}
C {lab_pin.sym} 1520 -260 0 1 {name=l108 lab=VDD}
T {one bias unit} 1560 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1660 -260 0 0 {name=C2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1660 -290 0 0 {name=l109 lab=FS}
C {lab_pin.sym} 1660 -230 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1760 -260 0 0 {name=C3 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1760 -290 0 0 {name=l111 lab=FS}
C {lab_pin.sym} 1760 -230 0 0 {name=l112 lab=SPS}
C {sg13g2_pr/cap_cmim.sym} 1860 -260 0 0 {name=C4 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1860 -290 0 0 {name=l113 lab=SA}
C {lab_pin.sym} 1860 -230 0 0 {name=l114 lab=VSS}
T {slows the regulator
well below the SINK pole} 1900 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -60 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -90 0 1 {name=l115 lab=FS}
C {lab_pin.sym} 1320 -60 0 0 {name=l116 lab=RSTF}
C {lab_pin.sym} 1360 -30 0 1 {name=l117 lab=SA}
C {lab_pin.sym} 1360 -60 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -60 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -90 0 1 {name=l119 lab=SPS}
C {lab_pin.sym} 1480 -60 0 0 {name=l120 lab=RSTS}
C {lab_pin.sym} 1520 -30 0 1 {name=l121 lab=SREF}
C {lab_pin.sym} 1520 -60 0 1 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -60 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -90 0 1 {name=l123 lab=SPS}
C {lab_pin.sym} 1640 -60 0 0 {name=l124 lab=RSTSB}
C {lab_pin.sym} 1680 -30 0 1 {name=l125 lab=SINK}
C {lab_pin.sym} 1680 -60 0 1 {name=l126 lab=VSS}
T {Drain-level replica} 1300 60 0 0 0.3 0.3 {}
T {one unit under one cascode, as in the bias
reference; the PMOS switch cuts it in power-down} 1300 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 300 0 0 {name=M27 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 270 0 1 {name=l127 lab=SREF}
C {lab_pin.sym} 1320 300 0 0 {name=l128 lab=VBN}
C {lab_pin.sym} 1360 330 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 1360 300 0 1 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 200 0 0 {name=M28 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 170 0 1 {name=l131 lab=RTOP}
C {lab_pin.sym} 1320 200 0 0 {name=l132 lab=VBNC}
C {lab_pin.sym} 1360 230 0 1 {name=l133 lab=SREF}
C {lab_pin.sym} 1360 200 0 1 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=M29 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 1480 200 0 0 {name=l136 lab=ENIB}
C {lab_pin.sym} 1520 230 0 1 {name=l137 lab=RTOP}
C {lab_pin.sym} 1520 200 0 1 {name=l138 lab=VDD}
T {GX buffer} -400 -1480 0 0 0.3 0.3 {}
T {PMOS follower drives both batteries, so only
the lead network is left on GX; its body sits
on its source for a gain near 1} -400 -1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -1300 0 0 {name=MB1 l=0.25u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 -1330 0 1 {name=lB1 lab=GB}
C {lab_pin.sym} -340 -1300 0 0 {name=lB2 lab=GX}
C {lab_pin.sym} -300 -1300 0 1 {name=lB3 lab=GB}
C {lab_pin.sym} -300 -1270 0 1 {name=lB4 lab=VSS}
T {8 IB, wide: about 0.1 V is left
above GB at +50 uA and ss_cold;
bodies on BS save 3 nA in power-down} -160 -1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -1300 0 0 {name=MB2 l=0.5u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 -1330 0 1 {name=lB5 lab=BS}
C {lab_pin.sym} -140 -1300 0 0 {name=lB6 lab=BQ}
C {lab_pin.sym} -100 -1300 0 1 {name=lB7 lab=BS}
C {lab_pin.sym} -100 -1270 0 1 {name=lB8 lab=GB}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -1300 0 0 {name=MB3 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -1330 0 1 {name=lB9 lab=BS}
C {lab_pin.sym} 60 -1300 0 0 {name=lB10 lab=BQ}
C {lab_pin.sym} 100 -1300 0 1 {name=lB11 lab=BS}
C {lab_pin.sym} 100 -1270 0 1 {name=lB12 lab=BQ}
T {one bias unit} 240 -1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -1300 0 0 {name=MB4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -1330 0 1 {name=lB13 lab=BN}
C {lab_pin.sym} 260 -1300 0 0 {name=lB14 lab=VBN}
C {lab_pin.sym} 300 -1270 0 1 {name=lB15 lab=VSS}
C {lab_pin.sym} 300 -1300 0 1 {name=lB16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -1200 0 0 {name=MB6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -1230 0 1 {name=lB31 lab=BQ}
C {lab_pin.sym} 260 -1200 0 0 {name=lB32 lab=VBNC}
C {lab_pin.sym} 300 -1170 0 1 {name=lB33 lab=BN}
C {lab_pin.sym} 300 -1200 0 1 {name=lB34 lab=VSS}
T {cascode, so the unit sees the
drain level of the bias reference} 340 -1160 0 0 0.2 0.2 {}
T {off in power-down; 0.5 um long,
since 0.13 um leaked 34 nA at ff_hot} 440 -1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -1300 0 0 {name=MB5 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -1330 0 1 {name=lB17 lab=VDD}
C {lab_pin.sym} 460 -1300 0 0 {name=lB18 lab=ENIB}
C {lab_pin.sym} 500 -1300 0 1 {name=lB19 lab=VDD}
C {lab_pin.sym} 500 -1270 0 1 {name=lB20 lab=BS}
T {GX lead} -400 -1100 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -320 -1000 0 0 {name=RB1 w=1e-6 l=11.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -320 -1030 0 0 {name=lB21 lab=GX}
C {lab_pin.sym} -320 -970 0 0 {name=lB22 lab=GC}
T {3 kOhm in series with C1; more
lifts the crossover at 2 pF of sensor
into the buffer pole at ss_cold} -260 -1010 0 0 0.2 0.2 {}
T {wire load estimate} 620 -1100 0 0 0.2 0.2 {}
C {capa.sym} 700 -1000 0 0 {name=CB1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 -1030 0 0 {name=lB23 lab=GB}
C {lab_pin.sym} 700 -970 0 0 {name=lB24 lab=VSS}
C {capa.sym} 820 -1000 0 0 {name=CB2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 820 -1030 0 0 {name=lB25 lab=GC}
C {lab_pin.sym} 820 -970 0 0 {name=lB26 lab=VSS}
C {capa.sym} 940 -1000 0 0 {name=CB3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 940 -1030 0 0 {name=lB27 lab=BQ}
C {lab_pin.sym} 940 -970 0 0 {name=lB28 lab=VSS}
C {capa.sym} 1060 -1000 0 0 {name=CB4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1060 -1030 0 0 {name=lB29 lab=BS}
C {lab_pin.sym} 1060 -970 0 0 {name=lB30 lab=VSS}
C {capa.sym} 1180 -1000 0 0 {name=CB5 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1180 -1030 0 0 {name=lB35 lab=BN}
C {lab_pin.sym} 1180 -970 0 0 {name=lB36 lab=VSS}
C {iopin.sym} -560 -760 0 1 {name=p16 lab=GB}
