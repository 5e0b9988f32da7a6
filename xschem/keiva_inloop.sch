v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {keiva_inloop.sch -- common-gate input loop and its bias} -400 -560 0 0 0.4 0.4 {}
T {Common gate} -380 -470 0 0 0.3 0.3 {}
T {weak inversion at 12 IB
gm near 1.8 mS
no compensation on GN} -300 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -300 0 0 {name=M7 l=0.5u w=96u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 -270 0 1 {name=l1 lab=GX}
C {lab_pin.sym} -340 -300 0 0 {name=l2 lab=VB}
C {lab_pin.sym} -300 -330 0 1 {name=l3 lab=IN}
C {lab_pin.sym} -300 -300 0 1 {name=l4 lab=VDD}
T {GX compensation} -380 -200 0 0 0.3 0.3 {}
T {3.75 pF keeps the input loop
above 45 deg at +-50 uA} -260 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -320 -120 0 0 {name=C1 model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -320 -150 0 0 {name=l5 lab=GX}
C {lab_pin.sym} -320 -90 0 0 {name=l6 lab=VSS}
T {GX sink} 0 -470 0 0 0.3 0.3 {}
T {12 units of the reference array;
the cascode gate is driven by the
sink regulator. M9 is wide so that it
still carries 12 IB with GX 60 mV above
SINK at -50 uA, 85 C and 1.08 V} 80 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -360 0 0 {name=M9 l=0.5u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -390 0 1 {name=l7 lab=GX}
C {lab_pin.sym} 20 -360 0 0 {name=l8 lab=NCAS}
C {lab_pin.sym} 60 -330 0 1 {name=l9 lab=SINK}
C {lab_pin.sym} 60 -360 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -260 0 0 {name=M8 l=6u w=144u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -290 0 1 {name=l11 lab=SINK}
C {lab_pin.sym} 20 -260 0 0 {name=l12 lab=NGATE}
C {lab_pin.sym} 60 -230 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 60 -260 0 1 {name=l14 lab=VSS}
T {Source into IN} 320 -470 0 0 0.3 0.3 {}
T {12 units of the reference array.
V(IN) moves under 20 mV, so no cascode;
M11 cuts it off during reset} 400 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -360 0 0 {name=M10 l=3u w=216u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -330 0 1 {name=l15 lab=SOURCE}
C {lab_pin.sym} 340 -360 0 0 {name=l16 lab=PGATE}
C {lab_pin.sym} 380 -390 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 380 -360 0 1 {name=l18 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -260 0 0 {name=M11 l=0.5u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -290 0 1 {name=l19 lab=SOURCE}
C {lab_pin.sym} 340 -260 0 0 {name=l20 lab=RSTS}
C {lab_pin.sym} 380 -230 0 1 {name=l21 lab=IN}
C {lab_pin.sym} 380 -260 0 1 {name=l22 lab=VDD}
T {Sink cascode gate} 0 -100 0 0 0.3 0.3 {}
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
T {GX reset level} 900 -100 0 0 0.3 0.3 {}
T {0.19 VDD plus 4 IB into 14 kOhm, on only while
reset and enabled. The level moves 45 mV
from 1.08 V to 1.32 V, so GX keeps its window
above the sink at 1.08 V and below V(IN) at 1.32 V} 900 -60 0 0 0.2 0.2 {}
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
C {sg13g2_pr/rppd.sym} 1100 100 0 0 {name=R1 w=1e-6 l=289e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 70 0 0 {name=l67 lab=DIVIDER2}
C {lab_pin.sym} 1100 130 0 0 {name=l68 lab=VXR}
C {sg13g2_pr/rppd.sym} 1100 220 0 0 {name=R2 w=1e-6 l=67e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 190 0 0 {name=l69 lab=VXR}
C {lab_pin.sym} 1100 250 0 0 {name=l70 lab=VSS}
T {Sink regulator} 1300 -470 0 0 0.3 0.3 {}
T {Holds SINK at the reference units' drain level, so
the sink current stays within 0.1 uA over the GX swing.
A plain cascode lost 0.5 uA to 1.2 uA there.
Reset as the mirror regulators: the aux device is
diode-connected while RSTF is high, its sense plate
on SREF while RSTS is high} 1300 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -260 0 0 {name=M22 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -290 0 1 {name=l101 lab=AUXD}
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
T {Reference array} -380 420 0 0 0.3 0.3 {}
T {Source M10 and sink M8 copy one current, so only
unit mismatch inside the array reaches OUT.
Identical units, PMOS 18u/3u and NMOS 12u/6u at
5 uA, drawn common-centroid with M8 and M10} -380 460 0 0 0.2 0.2 {}
T {PMOS diode} -380 600 0 0 0.3 0.3 {}
T {fed by two bias units under their own
cascode; its error scales source and
copy alike} -380 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 900 0 0 {name=MA1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 870 0 1 {name=lA1 lab=PTAIL}
C {lab_pin.sym} -360 900 0 0 {name=lA2 lab=VBN}
C {lab_pin.sym} -320 930 0 1 {name=lA3 lab=VSS}
C {lab_pin.sym} -320 900 0 1 {name=lA4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 900 0 0 {name=MA2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -160 870 0 1 {name=lA5 lab=PTAIL}
C {lab_pin.sym} -200 900 0 0 {name=lA6 lab=VBN}
C {lab_pin.sym} -160 930 0 1 {name=lA7 lab=VSS}
C {lab_pin.sym} -160 900 0 1 {name=lA8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 780 0 0 {name=MA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -240 750 0 1 {name=lA9 lab=PGATE}
C {lab_pin.sym} -280 780 0 0 {name=lA10 lab=ENI}
C {lab_pin.sym} -240 810 0 1 {name=lA11 lab=PFEED}
C {lab_pin.sym} -240 780 0 1 {name=lA12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 1100 0 0 {name=MA4 l=3u w=18u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 1070 0 1 {name=lA13 lab=VDD}
C {lab_pin.sym} -360 1100 0 0 {name=lA14 lab=PGATE}
C {lab_pin.sym} -320 1130 0 1 {name=lA15 lab=PGATE}
C {lab_pin.sym} -320 1100 0 1 {name=lA16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 1100 0 0 {name=MA5 l=3u w=18u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -160 1070 0 1 {name=lA17 lab=VDD}
C {lab_pin.sym} -200 1100 0 0 {name=lA18 lab=PGATE}
C {lab_pin.sym} -160 1130 0 1 {name=lA19 lab=PGATE}
C {lab_pin.sym} -160 1100 0 1 {name=lA20 lab=VDD}
T {PMOS copy, four units} 60 600 0 0 0.3 0.3 {}
T {drain held at V(IN) by a common gate at
the density of MP7; MA21 repeats the
drop of M11} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 760 0 0 {name=MA6 l=3u w=18u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 730 0 1 {name=lA21 lab=VDD}
C {lab_pin.sym} 80 760 0 0 {name=lA22 lab=PGATE}
C {lab_pin.sym} 120 790 0 1 {name=lA23 lab=PCOPY}
C {lab_pin.sym} 120 760 0 1 {name=lA24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 760 0 0 {name=MA7 l=3u w=18u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 730 0 1 {name=lA25 lab=VDD}
C {lab_pin.sym} 220 760 0 0 {name=lA26 lab=PGATE}
C {lab_pin.sym} 260 790 0 1 {name=lA27 lab=PCOPY}
C {lab_pin.sym} 260 760 0 1 {name=lA28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 760 0 0 {name=MA8 l=3u w=18u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 730 0 1 {name=lA29 lab=VDD}
C {lab_pin.sym} 360 760 0 0 {name=lA30 lab=PGATE}
C {lab_pin.sym} 400 790 0 1 {name=lA31 lab=PCOPY}
C {lab_pin.sym} 400 760 0 1 {name=lA32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 760 0 0 {name=MA9 l=3u w=18u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 730 0 1 {name=lA33 lab=VDD}
C {lab_pin.sym} 500 760 0 0 {name=lA34 lab=PGATE}
C {lab_pin.sym} 540 790 0 1 {name=lA35 lab=PCOPY}
C {lab_pin.sym} 540 760 0 1 {name=lA36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 900 0 0 {name=MA10 l=0.5u w=36u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 870 0 1 {name=lA37 lab=PDROP}
C {lab_pin.sym} 220 900 0 0 {name=lA38 lab=VB}
C {lab_pin.sym} 260 930 0 1 {name=lA39 lab=NFEED}
C {lab_pin.sym} 260 900 0 1 {name=lA40 lab=VDD}
T {NMOS diode, four units} 700 600 0 0 0.3 0.3 {}
T {the sink's reference; its drain is SREF,
which the sink regulator copies to SINK.
The cascode puts SREF near 0.22 V,
where M8 is saturated at 85 C} 700 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 800 0 0 {name=MA11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 770 0 1 {name=lA41 lab=NFEED}
C {lab_pin.sym} 720 800 0 0 {name=lA42 lab=ENI}
C {lab_pin.sym} 760 830 0 1 {name=lA43 lab=NGATE}
C {lab_pin.sym} 760 800 0 1 {name=lA44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 920 0 0 {name=MA12 l=1u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 890 0 1 {name=lA45 lab=NGATE}
C {lab_pin.sym} 720 920 0 0 {name=lA46 lab=VBNC}
C {lab_pin.sym} 760 950 0 1 {name=lA47 lab=SREF}
C {lab_pin.sym} 760 920 0 1 {name=lA48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1060 0 0 {name=MA13 l=6u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 1030 0 1 {name=lA49 lab=SREF}
C {lab_pin.sym} 720 1060 0 0 {name=lA50 lab=NGATE}
C {lab_pin.sym} 760 1090 0 1 {name=lA51 lab=VSS}
C {lab_pin.sym} 760 1060 0 1 {name=lA52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1060 0 0 {name=MA14 l=6u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1030 0 1 {name=lA53 lab=SREF}
C {lab_pin.sym} 860 1060 0 0 {name=lA54 lab=NGATE}
C {lab_pin.sym} 900 1090 0 1 {name=lA55 lab=VSS}
C {lab_pin.sym} 900 1060 0 1 {name=lA56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1060 0 0 {name=MA15 l=6u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 1030 0 1 {name=lA57 lab=SREF}
C {lab_pin.sym} 1000 1060 0 0 {name=lA58 lab=NGATE}
C {lab_pin.sym} 1040 1090 0 1 {name=lA59 lab=VSS}
C {lab_pin.sym} 1040 1060 0 1 {name=lA60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1060 0 0 {name=MA16 l=6u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1030 0 1 {name=lA61 lab=SREF}
C {lab_pin.sym} 1140 1060 0 0 {name=lA62 lab=NGATE}
C {lab_pin.sym} 1180 1090 0 1 {name=lA63 lab=VSS}
C {lab_pin.sym} 1180 1060 0 1 {name=lA64 lab=VSS}
T {Power-down} 1300 600 0 0 0.3 0.3 {}
T {mirror gates to the rails; MA11 and
MA3 open both reference branches} 1300 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 780 0 0 {name=MA17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 750 0 1 {name=lA65 lab=VDD}
C {lab_pin.sym} 1320 780 0 0 {name=lA66 lab=ENI}
C {lab_pin.sym} 1360 810 0 1 {name=lA67 lab=PGATE}
C {lab_pin.sym} 1360 780 0 1 {name=lA68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 780 0 0 {name=MA18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 750 0 1 {name=lA69 lab=NGATE}
C {lab_pin.sym} 1480 780 0 0 {name=lA70 lab=ENIB}
C {lab_pin.sym} 1520 810 0 1 {name=lA71 lab=VSS}
C {lab_pin.sym} 1520 780 0 1 {name=lA72 lab=VSS}
T {wire load estimate} 1300 960 0 0 0.2 0.2 {}
C {capa.sym} 1340 1040 0 0 {name=CA1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1340 1010 0 0 {name=lA73 lab=PGATE}
C {lab_pin.sym} 1340 1070 0 0 {name=lA74 lab=VSS}
C {capa.sym} 1460 1040 0 0 {name=CA2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1460 1010 0 0 {name=lA75 lab=NGATE}
C {lab_pin.sym} 1460 1070 0 0 {name=lA76 lab=VSS}
C {capa.sym} 1580 1040 0 0 {name=CA3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1580 1010 0 0 {name=lA77 lab=PCOPY}
C {lab_pin.sym} 1580 1070 0 0 {name=lA78 lab=VSS}
C {capa.sym} 1700 1040 0 0 {name=CA4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1700 1010 0 0 {name=lA79 lab=SREF}
C {lab_pin.sym} 1700 1070 0 0 {name=lA80 lab=VSS}
C {capa.sym} 1820 1040 0 0 {name=CA5 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1820 1010 0 0 {name=lA81 lab=SOURCE}
C {lab_pin.sym} 1820 1070 0 0 {name=lA82 lab=VSS}
C {iopin.sym} -560 0 0 1 {name=p16 lab=ENI}
T {Aux cascode} 1300 1160 0 0 0.3 0.3 {}
T {holds the aux drain within 40 mV between
reset and use, so the stored level
tracks SREF within a few mV} 1300 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1320 0 0 {name=MA19 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 1290 0 1 {name=lA83 lab=SA}
C {lab_pin.sym} 1320 1320 0 0 {name=lA84 lab=VBNC}
C {lab_pin.sym} 1360 1350 0 1 {name=lA85 lab=AUXD}
C {lab_pin.sym} 1360 1320 0 1 {name=lA86 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 780 0 0 {name=MA20 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 750 0 1 {name=lA87 lab=PFEED}
C {lab_pin.sym} -120 780 0 0 {name=lA88 lab=VBNC}
C {lab_pin.sym} -80 810 0 1 {name=lA89 lab=PTAIL}
C {lab_pin.sym} -80 780 0 1 {name=lA90 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MA21 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=lA91 lab=PCOPY}
C {lab_pin.sym} 380 900 0 0 {name=lA92 lab=VSS}
C {lab_pin.sym} 420 930 0 1 {name=lA93 lab=PDROP}
C {lab_pin.sym} 420 900 0 1 {name=lA94 lab=VDD}
T {GX reset lift} -380 1180 0 0 0.3 0.3 {}
T {four bias units into VXR while reset and enabled} -380 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 1300 0 0 {name=MA22 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 1270 0 1 {name=lA95 lab=VDD}
C {lab_pin.sym} -360 1300 0 0 {name=lA96 lab=VBP}
C {lab_pin.sym} -320 1330 0 1 {name=lA97 lab=LIFT}
C {lab_pin.sym} -320 1300 0 1 {name=lA98 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 1300 0 0 {name=MA23 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 1270 0 1 {name=lA99 lab=VDD}
C {lab_pin.sym} -220 1300 0 0 {name=lA100 lab=VBP}
C {lab_pin.sym} -180 1330 0 1 {name=lA101 lab=LIFT}
C {lab_pin.sym} -180 1300 0 1 {name=lA102 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 1300 0 0 {name=MA24 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 1270 0 1 {name=lA103 lab=VDD}
C {lab_pin.sym} -80 1300 0 0 {name=lA104 lab=VBP}
C {lab_pin.sym} -40 1330 0 1 {name=lA105 lab=LIFT}
C {lab_pin.sym} -40 1300 0 1 {name=lA106 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 1300 0 0 {name=MA25 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 1270 0 1 {name=lA107 lab=VDD}
C {lab_pin.sym} 60 1300 0 0 {name=lA108 lab=VBP}
C {lab_pin.sym} 100 1330 0 1 {name=lA109 lab=LIFT}
C {lab_pin.sym} 100 1300 0 1 {name=lA110 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1300 0 0 {name=MA26 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1270 0 1 {name=lA111 lab=LIFT}
C {lab_pin.sym} 220 1300 0 0 {name=lA112 lab=RSTSB}
C {lab_pin.sym} 260 1330 0 1 {name=lA113 lab=LIFT2}
C {lab_pin.sym} 260 1300 0 1 {name=lA114 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1300 0 0 {name=MA27 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 1270 0 1 {name=lA115 lab=LIFT2}
C {lab_pin.sym} 360 1300 0 0 {name=lA116 lab=ENIB}
C {lab_pin.sym} 400 1330 0 1 {name=lA117 lab=VXR}
C {lab_pin.sym} 400 1300 0 1 {name=lA118 lab=VDD}
