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
C {lab_pin.sym} -340 -300 0 0 {name=l2 lab=G7}
C {lab_pin.sym} -300 -330 0 1 {name=l3 lab=IN}
C {lab_pin.sym} -300 -300 0 1 {name=l4 lab=VDD}
T {GX compensation} -380 -200 0 0 0.3 0.3 {}
T {lead network with RB1: 3.6 pF keeps
34 dB at 100 kHz with Cbat on GX,
and the zero near 15 MHz holds the
margin at 100 pF} -260 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -320 -120 0 0 {name=C1 model=cap_cmim w=49e-6 l=49e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -320 -150 0 0 {name=l5 lab=GC}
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
M11 cuts it off during reset. M11 is
12u/1u, 70 mV at 12 IB: 24u/0.5u leaked
2.3 nA more in power-down at ff_hot} 400 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -360 0 0 {name=M10 l=3u w=216u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -330 0 1 {name=l15 lab=SOURCE}
C {lab_pin.sym} 340 -360 0 0 {name=l16 lab=PGATE}
C {lab_pin.sym} 380 -390 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 380 -360 0 1 {name=l18 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -260 0 0 {name=M11 l=1u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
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
T {IN clamp in power-down carries
a 50 uA sensor current at 75 mV} 760 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 40 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 10 0 1 {name=l39 lab=IN}
C {lab_pin.sym} 680 40 0 0 {name=l40 lab=ENIB}
C {lab_pin.sym} 720 70 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 720 40 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 160 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 130 0 1 {name=l43 lab=GX}
C {lab_pin.sym} 680 160 0 0 {name=l44 lab=RSTS}
C {lab_pin.sym} 720 190 0 1 {name=l45 lab=VXR}
C {lab_pin.sym} 720 160 0 1 {name=l46 lab=VSS}
C {iopin.sym} -560 -300 0 1 {name=p1 lab=VDD}
C {iopin.sym} -560 -280 0 1 {name=p2 lab=VSS}
C {iopin.sym} -560 -260 0 1 {name=p3 lab=IN}
C {iopin.sym} -560 -240 0 1 {name=p4 lab=GX}
C {iopin.sym} -560 -220 0 1 {name=p5 lab=VB}
C {iopin.sym} -560 -200 0 1 {name=p6 lab=VBN}
C {iopin.sym} -560 -180 0 1 {name=p7 lab=VBNC}
C {iopin.sym} -560 -160 0 1 {name=p8 lab=VBP}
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
T {0.15 VDD plus 4 IB into 16 kOhm, on only while
reset and enabled. The level moves 36 mV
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
C {sg13g2_pr/rppd.sym} 1100 100 0 0 {name=R1 w=1e-6 l=414e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 70 0 0 {name=l67 lab=DIVIDER2}
C {lab_pin.sym} 1100 130 0 0 {name=l68 lab=VXR}
C {sg13g2_pr/rppd.sym} 1100 220 0 0 {name=R2 w=1e-6 l=73e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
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
T {MP7 gate} 2200 -470 0 0 0.3 0.3 {}
T {VB while running. MC23 holds the gate on VDD while IN is held,
so MP7 stays off and its current cannot move GX off the reset
level. MC21 and MC22 pass any gate level. In power-down ME1 is off
and the gate floats low with VB, because on VDD the gate current and
GIDL of MP7 cost 2.9 nA at ff_hot. MC22, MC23 and ME1 are long for leakage} 2200 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -300 0 0 {name=MC21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -330 0 1 {name=lC1 lab=G7}
C {lab_pin.sym} 2220 -300 0 0 {name=lC2 lab=RSTSB}
C {lab_pin.sym} 2260 -270 0 1 {name=lC3 lab=VB}
C {lab_pin.sym} 2260 -300 0 1 {name=lC4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=MC22 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 1 {name=lC5 lab=G7}
C {lab_pin.sym} 2380 -300 0 0 {name=lC6 lab=RSTS}
C {lab_pin.sym} 2420 -270 0 1 {name=lC7 lab=VB}
C {lab_pin.sym} 2420 -300 0 1 {name=lC8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -300 0 0 {name=MC23 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -330 0 1 {name=lC9 lab=G7}
C {lab_pin.sym} 2540 -300 0 0 {name=lC10 lab=RSTSB}
C {lab_pin.sym} 2580 -270 0 1 {name=lC11 lab=GU}
C {lab_pin.sym} 2580 -300 0 1 {name=lC12 lab=VDD}
T {Charge balance of the MP7 gate} 2800 -720 0 0 0.3 0.3 {}
T {0.8 pF, on VSS while IN is held, takes the gate charge of MP7
at release (about 0.19 pC from VDD to VB). Without it VB rose
to 1.06 V and MP7 stayed off for 0.1 us. It floats in
power-down, so MC25 does not leak} 2800 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 -560 0 0 {name=MC24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 -590 0 1 {name=lC15 lab=GQ}
C {lab_pin.sym} 2820 -560 0 0 {name=lC16 lab=HOLD}
C {lab_pin.sym} 2860 -530 0 1 {name=lC17 lab=VSS}
C {lab_pin.sym} 2860 -560 0 1 {name=lC18 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -560 0 0 {name=MC25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -590 0 1 {name=lC19 lab=G7}
C {lab_pin.sym} 2980 -560 0 0 {name=lC20 lab=RSTSB}
C {lab_pin.sym} 3020 -530 0 1 {name=lC21 lab=GQ}
C {lab_pin.sym} 3020 -560 0 1 {name=lC22 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3160 -560 0 0 {name=CC9 model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3160 -590 0 0 {name=lC23 lab=GQ}
C {lab_pin.sym} 3160 -530 0 0 {name=lC24 lab=VSS}
T {Hold enable} 2200 -140 0 0 0.3 0.3 {}
T {HOLD = ENI and RSTS} 2200 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 0 0 0 {name=MC1 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 1 {name=lC27 lab=VDD}
C {lab_pin.sym} 2220 0 0 0 {name=lC28 lab=ENIB}
C {lab_pin.sym} 2260 30 0 1 {name=lC29 lab=HN}
C {lab_pin.sym} 2260 0 0 1 {name=lC30 lab=VDD}
T {0.3 um: a 0.13 um PMOS
leaks 4 nA/um at ff, 85 C} 2280 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 120 0 0 {name=MC2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 90 0 1 {name=lC31 lab=HN}
C {lab_pin.sym} 2220 120 0 0 {name=lC32 lab=RSTSB}
C {lab_pin.sym} 2260 150 0 1 {name=lC33 lab=HOLD}
C {lab_pin.sym} 2260 120 0 1 {name=lC34 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MC3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=lC35 lab=HOLD}
C {lab_pin.sym} 2380 0 0 0 {name=lC36 lab=ENIB}
C {lab_pin.sym} 2420 30 0 1 {name=lC37 lab=VSS}
C {lab_pin.sym} 2420 0 0 1 {name=lC38 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 120 0 0 {name=MC4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 90 0 1 {name=lC39 lab=HOLD}
C {lab_pin.sym} 2380 120 0 0 {name=lC40 lab=RSTSB}
C {lab_pin.sym} 2420 150 0 1 {name=lC41 lab=VSS}
C {lab_pin.sym} 2420 120 0 1 {name=lC42 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 0 0 0 {name=MC5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -30 0 1 {name=lC43 lab=VDD}
C {lab_pin.sym} 2540 0 0 0 {name=lC44 lab=HOLD}
C {lab_pin.sym} 2580 30 0 1 {name=lC45 lab=HOLDB}
C {lab_pin.sym} 2580 0 0 1 {name=lC46 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 120 0 0 {name=MC6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 90 0 1 {name=lC47 lab=HOLDB}
C {lab_pin.sym} 2540 120 0 0 {name=lC48 lab=HOLD}
C {lab_pin.sym} 2580 150 0 1 {name=lC49 lab=VSS}
C {lab_pin.sym} 2580 120 0 1 {name=lC50 lab=VSS}
T {Hold level} 2200 260 0 0 0.3 0.3 {}
T {MC9 is MP7 at IB, so REF tracks V(IN) over process and temperature.
10 um, not MP7's 13.3 um a unit: at that density REF sat 13 mV to
21 mV below V(IN) at zero input. Resize it with M7. MC26 puts its
drain near GX, where a drain on VSS read 8 mV low} 2200 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 400 0 0 {name=MC7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 370 0 1 {name=lC55 lab=VDD}
C {lab_pin.sym} 2220 400 0 0 {name=lC56 lab=HOLDB}
C {lab_pin.sym} 2260 430 0 1 {name=lC57 lab=RS}
C {lab_pin.sym} 2260 400 0 1 {name=lC58 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 520 0 0 {name=MC8 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 490 0 1 {name=lC59 lab=RS}
C {lab_pin.sym} 2220 520 0 0 {name=lC60 lab=VBP}
C {lab_pin.sym} 2260 550 0 1 {name=lC61 lab=REF}
C {lab_pin.sym} 2260 520 0 1 {name=lC62 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 520 0 0 {name=MC9 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 490 0 1 {name=lC63 lab=REF}
C {lab_pin.sym} 2380 520 0 0 {name=lC64 lab=VB}
C {lab_pin.sym} 2420 550 0 1 {name=lC65 lab=RD}
C {lab_pin.sym} 2420 520 0 1 {name=lC66 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 640 0 0 {name=MC26 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 610 0 1 {name=lC67 lab=RD}
C {lab_pin.sym} 2380 640 0 0 {name=lC68 lab=RD}
C {lab_pin.sym} 2420 670 0 1 {name=lC69 lab=VSS}
C {lab_pin.sym} 2420 640 0 1 {name=lC70 lab=VSS}
T {IN hold amplifier} 2800 -470 0 0 0.3 0.3 {}
T {Two stages, compensated by CC1 (2 pF) for the 10 pF sensor.
Off unless HOLD is high. With 100 pF of sensor it slews
and is still 0.12 V high at release} 2800 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 -200 0 0 {name=MC10 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 -230 0 1 {name=lC73 lab=Z}
C {lab_pin.sym} 2820 -200 0 0 {name=lC74 lab=REF}
C {lab_pin.sym} 2860 -170 0 1 {name=lC75 lab=TAIL}
C {lab_pin.sym} 2860 -200 0 1 {name=lC76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -200 0 0 {name=MC11 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -230 0 1 {name=lC77 lab=DM}
C {lab_pin.sym} 2980 -200 0 0 {name=lC78 lab=IN}
C {lab_pin.sym} 3020 -170 0 1 {name=lC79 lab=TAIL}
C {lab_pin.sym} 3020 -200 0 1 {name=lC80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -320 0 0 {name=MC12 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -350 0 1 {name=lC81 lab=VDD}
C {lab_pin.sym} 2980 -320 0 0 {name=lC82 lab=DM}
C {lab_pin.sym} 3020 -290 0 1 {name=lC83 lab=DM}
C {lab_pin.sym} 3020 -320 0 1 {name=lC84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 -320 0 0 {name=MC13 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2860 -350 0 1 {name=lC85 lab=VDD}
C {lab_pin.sym} 2820 -320 0 0 {name=lC86 lab=DM}
C {lab_pin.sym} 2860 -290 0 1 {name=lC87 lab=Z}
C {lab_pin.sym} 2860 -320 0 1 {name=lC88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 -80 0 0 {name=MC14 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2940 -110 0 1 {name=lC89 lab=TAIL}
C {lab_pin.sym} 2900 -80 0 0 {name=lC90 lab=VBN}
C {lab_pin.sym} 2940 -50 0 1 {name=lC91 lab=TS}
C {lab_pin.sym} 2940 -80 0 1 {name=lC92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 40 0 0 {name=MC15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2940 10 0 1 {name=lC93 lab=TS}
C {lab_pin.sym} 2900 40 0 0 {name=lC94 lab=HOLD}
C {lab_pin.sym} 2940 70 0 1 {name=lC95 lab=VSS}
C {lab_pin.sym} 2940 40 0 1 {name=lC96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3160 -320 0 0 {name=MC16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 -350 0 1 {name=lC97 lab=VDD}
C {lab_pin.sym} 3140 -320 0 0 {name=lC98 lab=HOLD}
C {lab_pin.sym} 3180 -290 0 1 {name=lC99 lab=Z}
C {lab_pin.sym} 3180 -320 0 1 {name=lC100 lab=VDD}
T {Z on VDD unless IN is held} 3200 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3320 -320 0 0 {name=MC27 l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3340 -350 0 1 {name=lC101 lab=VDD}
C {lab_pin.sym} 3300 -320 0 0 {name=lC102 lab=HOLDB}
C {lab_pin.sym} 3340 -290 0 1 {name=lC103 lab=VO}
C {lab_pin.sym} 3340 -320 0 1 {name=lC104 lab=VDD}
T {28 times MC13: one
density at 70 uA} 3000 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3160 -200 0 0 {name=MC17 l=0.5u w=28u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 -230 0 1 {name=lC105 lab=VO}
C {lab_pin.sym} 3140 -200 0 0 {name=lC106 lab=Z}
C {lab_pin.sym} 3180 -170 0 1 {name=lC107 lab=XO}
C {lab_pin.sym} 3180 -200 0 1 {name=lC108 lab=VDD}
T {MC27 and MC18 keep the
85 C leakage of MC17 out
of the IN clamp; MC27 is
0.5 um long for power-down} 3360 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3160 -80 0 0 {name=MC18 l=0.2u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 -110 0 1 {name=lC109 lab=XO}
C {lab_pin.sym} 3140 -80 0 0 {name=lC110 lab=HOLDB}
C {lab_pin.sym} 3180 -50 0 1 {name=lC111 lab=IN}
C {lab_pin.sym} 3180 -80 0 1 {name=lC112 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 3320 -200 0 0 {name=CC1 model=cap_cmim w=37e-6 l=37e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3320 -230 0 0 {name=lC113 lab=Z}
C {lab_pin.sym} 3320 -170 0 0 {name=lC114 lab=XO}
T {sink of 71 uA at ss_cold, above the 50 uA that the
sensor can push into IN. At 1 um its gate adds
little to VBN, so the bias starts as before} 2800 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 340 0 0 {name=MC19 l=1u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 310 0 1 {name=lC115 lab=XS}
C {lab_pin.sym} 3140 340 0 0 {name=lC116 lab=VBN}
C {lab_pin.sym} 3180 370 0 1 {name=lC117 lab=VSS}
C {lab_pin.sym} 3180 340 0 1 {name=lC118 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 220 0 0 {name=MC20 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 190 0 1 {name=lC119 lab=IN}
C {lab_pin.sym} 3140 220 0 0 {name=lC120 lab=HOLD}
C {lab_pin.sym} 3180 250 0 1 {name=lC121 lab=XS}
C {lab_pin.sym} 3180 220 0 1 {name=lC122 lab=VSS}
T {GX buffer} -400 -1560 0 0 0.3 0.3 {}
T {PMOS follower drives the N battery; its body
sits on its source for a gain near 1. Cbat stays
on GX: the 0.9 V rise of GB at wake-up held VPQ
40 mV high through Cbat when RSTF fell at ss_cold,
which set the class-AB centre to 1.5 uA} -400 -1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -1300 0 0 {name=MB1 l=0.25u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 -1330 0 1 {name=lB1 lab=GB}
C {lab_pin.sym} -340 -1300 0 0 {name=lB2 lab=GX}
C {lab_pin.sym} -300 -1300 0 1 {name=lB3 lab=GB}
C {lab_pin.sym} -300 -1270 0 1 {name=lB4 lab=VSS}
T {6 IB, 64 um wide for a small drop above GB
at +50 uA; 8 IB took iq to 207 uA at tt.
Bodies on BS save 3 nA in power-down} -160 -1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -1300 0 0 {name=MB2 l=0.5u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 -1330 0 1 {name=lB5 lab=BS}
C {lab_pin.sym} -140 -1300 0 0 {name=lB6 lab=BQ}
C {lab_pin.sym} -100 -1300 0 1 {name=lB7 lab=BS}
C {lab_pin.sym} -100 -1270 0 1 {name=lB8 lab=GB}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -1300 0 0 {name=MB3 l=0.5u w=10.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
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
C {iopin.sym} -560 -760 0 1 {name=p16 lab=GB}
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
C {sg13g2_pr/sg13_lv_nmos.sym} -260 780 0 0 {name=MA3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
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
drop of M11, and is off in power-down,
since on it passed 3.5 nA at ff_hot} 60 640 0 0 0.2 0.2 {}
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
C {iopin.sym} -560 0 0 1 {name=p17 lab=ENI}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MA21 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=lA91 lab=PCOPY}
C {lab_pin.sym} 380 900 0 0 {name=lA92 lab=ENIB}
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
T {MP7 gate pull-up enable} 3600 -470 0 0 0.3 0.3 {}
T {off in power-down; MC23 keeps the
RSTS timing of the release} 3600 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 -300 0 0 {name=ME1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 -330 0 1 {name=lE1 lab=GU}
C {lab_pin.sym} 3620 -300 0 0 {name=lE2 lab=ENIB}
C {lab_pin.sym} 3660 -270 0 1 {name=lE3 lab=VDD}
C {lab_pin.sym} 3660 -300 0 1 {name=lE4 lab=VDD}
