v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {keiva_pcore.sch -- PMOS mirror pair, regulators and battery} -400 -640 0 0 0.4 0.4 {}
T {Mirror pair} -380 -560 0 0 0.3 0.3 {}
T {W*L 160 um2 each; weak inversion at IB
keeps the GP swing for 55 uA near 0.12 V} -380 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -400 0 0 {name=M1 l=1u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -340 -400 0 0 {name=l2 lab=GP}
C {lab_pin.sym} -300 -370 0 1 {name=l3 lab=DP1}
C {lab_pin.sym} -300 -400 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -400 0 0 {name=M2 l=1u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -430 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -180 -400 0 0 {name=l6 lab=GP}
C {lab_pin.sym} -140 -370 0 1 {name=l7 lab=DP2}
C {lab_pin.sym} -140 -400 0 1 {name=l8 lab=VDD}
T {Dummies} -380 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -200 0 0 {name=MD1 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 -230 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -340 -200 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} -300 -170 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} -300 -200 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -200 0 0 {name=MD2 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -230 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -180 -200 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} -140 -170 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} -140 -200 0 1 {name=l16 lab=VDD}
T {Floating-gate regulators} 40 -560 0 0 0.3 0.3 {}
T {C2 four and C1 two 6 um MIM units, 0.22 pF
from the sense plate and 0.11 pF to VDD,
as in the N core} 40 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -400 0 0 {name=M3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -430 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 80 -400 0 0 {name=l18 lab=FP3}
C {lab_pin.sym} 120 -370 0 1 {name=l19 lab=AP3}
C {lab_pin.sym} 120 -400 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 200 -400 0 0 {name=C13A model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -430 0 0 {name=l201 lab=FP3}
C {lab_pin.sym} 200 -370 0 0 {name=l202 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 240 -400 0 0 {name=C13B model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -430 0 0 {name=l203 lab=FP3}
C {lab_pin.sym} 240 -370 0 0 {name=l204 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 300 -400 0 0 {name=C23A model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -430 0 0 {name=l205 lab=FP3}
C {lab_pin.sym} 300 -370 0 0 {name=l206 lab=SP3}
C {sg13g2_pr/cap_cmim.sym} 340 -400 0 0 {name=C23B model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 -430 0 0 {name=l207 lab=FP3}
C {lab_pin.sym} 340 -370 0 0 {name=l208 lab=SP3}
C {sg13g2_pr/cap_cmim.sym} 380 -400 0 0 {name=C23C model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 380 -430 0 0 {name=l209 lab=FP3}
C {lab_pin.sym} 380 -370 0 0 {name=l210 lab=SP3}
C {sg13g2_pr/cap_cmim.sym} 420 -400 0 0 {name=C23D model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l211 lab=FP3}
C {lab_pin.sym} 420 -370 0 0 {name=l212 lab=SP3}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=M4 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 80 -200 0 0 {name=l26 lab=FP4}
C {lab_pin.sym} 120 -170 0 1 {name=l27 lab=AP4}
C {lab_pin.sym} 120 -200 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=C14A model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -230 0 0 {name=l213 lab=FP4}
C {lab_pin.sym} 200 -170 0 0 {name=l214 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 240 -200 0 0 {name=C14B model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -230 0 0 {name=l215 lab=FP4}
C {lab_pin.sym} 240 -170 0 0 {name=l216 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 300 -200 0 0 {name=C24A model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -230 0 0 {name=l217 lab=FP4}
C {lab_pin.sym} 300 -170 0 0 {name=l218 lab=SP4}
C {sg13g2_pr/cap_cmim.sym} 340 -200 0 0 {name=C24B model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 -230 0 0 {name=l219 lab=FP4}
C {lab_pin.sym} 340 -170 0 0 {name=l220 lab=SP4}
C {sg13g2_pr/cap_cmim.sym} 380 -200 0 0 {name=C24C model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 380 -230 0 0 {name=l221 lab=FP4}
C {lab_pin.sym} 380 -170 0 0 {name=l222 lab=SP4}
C {sg13g2_pr/cap_cmim.sym} 420 -200 0 0 {name=C24D model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l223 lab=FP4}
C {lab_pin.sym} 420 -170 0 0 {name=l224 lab=SP4}
T {Gate resets} 500 -560 0 0 0.3 0.3 {}
T {GP switch 2 um: it must follow VPQ
into 5 pF within 0.1 us at -40 C} 500 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -400 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -430 0 1 {name=l33 lab=AP3}
C {lab_pin.sym} 540 -400 0 0 {name=l34 lab=RSTFB}
C {lab_pin.sym} 580 -370 0 1 {name=l35 lab=FP3}
C {lab_pin.sym} 580 -400 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -280 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -310 0 1 {name=l37 lab=AP4}
C {lab_pin.sym} 540 -280 0 0 {name=l38 lab=RSTFB}
C {lab_pin.sym} 580 -250 0 1 {name=l39 lab=FP4}
C {lab_pin.sym} 580 -280 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -160 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -190 0 1 {name=l41 lab=VPQ}
C {lab_pin.sym} 540 -160 0 0 {name=l42 lab=RSTFB}
C {lab_pin.sym} 580 -130 0 1 {name=l43 lab=GP}
C {lab_pin.sym} 580 -160 0 1 {name=l44 lab=VDD}
T {Sense plates} 760 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -400 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -430 0 1 {name=l45 lab=VDTP}
C {lab_pin.sym} 800 -400 0 0 {name=l46 lab=RSTSB}
C {lab_pin.sym} 840 -370 0 1 {name=l47 lab=SP3}
C {lab_pin.sym} 840 -400 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -400 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -430 0 1 {name=l49 lab=DP1}
C {lab_pin.sym} 940 -400 0 0 {name=l50 lab=RSTS}
C {lab_pin.sym} 980 -370 0 1 {name=l51 lab=SP3}
C {lab_pin.sym} 980 -400 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -200 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -230 0 1 {name=l53 lab=VDTP}
C {lab_pin.sym} 800 -200 0 0 {name=l54 lab=RSTSB}
C {lab_pin.sym} 840 -170 0 1 {name=l55 lab=SP4}
C {lab_pin.sym} 840 -200 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -200 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -230 0 1 {name=l57 lab=DP2}
C {lab_pin.sym} 940 -200 0 0 {name=l58 lab=RSTS}
C {lab_pin.sym} 980 -170 0 1 {name=l59 lab=SP4}
C {lab_pin.sym} 980 -200 0 1 {name=l60 lab=VDD}
T {Battery} 40 -60 0 0 0.3 0.3 {}
T {Cbat couples GX to GP; GP is held
at VPQ until RSTF falls} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 120 0 0 {name=C3 model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 90 0 0 {name=l61 lab=GP}
C {lab_pin.sym} 100 150 0 0 {name=l62 lab=GX}
T {Pseudo-resistor MPR} 500 -60 0 0 0.3 0.3 {}
T {two back-to-back pairs in series} 500 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 100 0 0 {name=M12 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 70 0 1 {name=l63 lab=GP}
C {lab_pin.sym} 540 100 0 0 {name=l64 lab=PR1}
C {lab_pin.sym} 580 130 0 1 {name=l65 lab=PR1}
C {lab_pin.sym} 580 100 0 1 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=M13 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l67 lab=PR2}
C {lab_pin.sym} 680 100 0 0 {name=l68 lab=PR1}
C {lab_pin.sym} 720 130 0 1 {name=l69 lab=PR1}
C {lab_pin.sym} 720 100 0 1 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 100 0 0 {name=M14 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 70 0 1 {name=l71 lab=PR2}
C {lab_pin.sym} 820 100 0 0 {name=l72 lab=PR3}
C {lab_pin.sym} 860 130 0 1 {name=l73 lab=PR3}
C {lab_pin.sym} 860 100 0 1 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 100 0 0 {name=M15 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 70 0 1 {name=l75 lab=VPQ}
C {lab_pin.sym} 960 100 0 0 {name=l76 lab=PR3}
C {lab_pin.sym} 1000 130 0 1 {name=l77 lab=PR3}
C {lab_pin.sym} 1000 100 0 1 {name=l78 lab=VDD}
C {iopin.sym} -600 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -600 -80 0 1 {name=p17 lab=VSS}
C {iopin.sym} -600 -380 0 1 {name=p2 lab=GX}
C {iopin.sym} -600 -360 0 1 {name=p3 lab=GP}
C {iopin.sym} -600 -340 0 1 {name=p4 lab=DP1}
C {iopin.sym} -600 -320 0 1 {name=p5 lab=DP2}
C {iopin.sym} -600 -300 0 1 {name=p6 lab=AP3}
C {iopin.sym} -600 -280 0 1 {name=p7 lab=AP4}
C {iopin.sym} -600 -260 0 1 {name=p8 lab=FP3}
C {iopin.sym} -600 -240 0 1 {name=p9 lab=FP4}
C {iopin.sym} -600 -220 0 1 {name=p10 lab=SP3}
C {iopin.sym} -600 -200 0 1 {name=p11 lab=SP4}
C {iopin.sym} -600 -180 0 1 {name=p12 lab=VPQ}
C {iopin.sym} -600 -160 0 1 {name=p13 lab=VDTP}
C {iopin.sym} -600 -150 0 1 {name=p18 lab=RSTF}
C {iopin.sym} -600 -140 0 1 {name=p14 lab=RSTFB}
C {iopin.sym} -600 -120 0 1 {name=p15 lab=RSTS}
C {iopin.sym} -600 -100 0 1 {name=p16 lab=RSTSB}
T {NMOS halves of the gate resets: a lone PMOS
barely conducts at 0.6 V and -40 C} 660 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -400 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -430 0 1 {name=l85 lab=FP3}
C {lab_pin.sym} 660 -400 0 0 {name=l86 lab=RSTF}
C {lab_pin.sym} 700 -370 0 1 {name=l87 lab=AP3}
C {lab_pin.sym} 700 -400 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -280 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -310 0 1 {name=l89 lab=FP4}
C {lab_pin.sym} 660 -280 0 0 {name=l90 lab=RSTF}
C {lab_pin.sym} 700 -250 0 1 {name=l91 lab=AP4}
C {lab_pin.sym} 700 -280 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -160 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -190 0 1 {name=l93 lab=GP}
C {lab_pin.sym} 660 -160 0 0 {name=l94 lab=RSTF}
C {lab_pin.sym} 700 -130 0 1 {name=l95 lab=VPQ}
C {lab_pin.sym} 700 -160 0 1 {name=l96 lab=VSS}
T {Layout dummies} -380 220 0 0 0.3 0.3 {}
T {MD3 and MD4 flank M3 and M4. The MIM units
ring the C1/C2 array with both plates on VDD} -380 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 360 0 0 {name=MD3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 330 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} -340 360 0 0 {name=l226 lab=VDD}
C {lab_pin.sym} -300 390 0 1 {name=l227 lab=VDD}
C {lab_pin.sym} -300 360 0 1 {name=l228 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 360 0 0 {name=MD4 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 330 0 1 {name=l229 lab=VDD}
C {lab_pin.sym} -180 360 0 0 {name=l230 lab=VDD}
C {lab_pin.sym} -140 390 0 1 {name=l231 lab=VDD}
C {lab_pin.sym} -140 360 0 1 {name=l232 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 40 360 0 0 {name=CD1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 40 330 0 0 {name=l233 lab=VDD}
C {lab_pin.sym} 40 390 0 0 {name=l234 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 100 360 0 0 {name=CD2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 330 0 0 {name=l235 lab=VDD}
C {lab_pin.sym} 100 390 0 0 {name=l236 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 160 360 0 0 {name=CD3 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 330 0 0 {name=l237 lab=VDD}
C {lab_pin.sym} 160 390 0 0 {name=l238 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 220 360 0 0 {name=CD4 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 330 0 0 {name=l239 lab=VDD}
C {lab_pin.sym} 220 390 0 0 {name=l240 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 280 360 0 0 {name=CD5 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 280 330 0 0 {name=l241 lab=VDD}
C {lab_pin.sym} 280 390 0 0 {name=l242 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 340 360 0 0 {name=CD6 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 330 0 0 {name=l243 lab=VDD}
C {lab_pin.sym} 340 390 0 0 {name=l244 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 400 360 0 0 {name=CD7 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 330 0 0 {name=l245 lab=VDD}
C {lab_pin.sym} 400 390 0 0 {name=l246 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 460 360 0 0 {name=CD8 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 330 0 0 {name=l247 lab=VDD}
C {lab_pin.sym} 460 390 0 0 {name=l248 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 520 360 0 0 {name=CD9 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 330 0 0 {name=l249 lab=VDD}
C {lab_pin.sym} 520 390 0 0 {name=l250 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 40 480 0 0 {name=CD10 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 40 450 0 0 {name=l251 lab=VDD}
C {lab_pin.sym} 40 510 0 0 {name=l252 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 100 480 0 0 {name=CD11 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 450 0 0 {name=l253 lab=VDD}
C {lab_pin.sym} 100 510 0 0 {name=l254 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 160 480 0 0 {name=CD12 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 450 0 0 {name=l255 lab=VDD}
C {lab_pin.sym} 160 510 0 0 {name=l256 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 220 480 0 0 {name=CD13 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 450 0 0 {name=l257 lab=VDD}
C {lab_pin.sym} 220 510 0 0 {name=l258 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 280 480 0 0 {name=CD14 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 280 450 0 0 {name=l259 lab=VDD}
C {lab_pin.sym} 280 510 0 0 {name=l260 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 340 480 0 0 {name=CD15 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 450 0 0 {name=l261 lab=VDD}
C {lab_pin.sym} 340 510 0 0 {name=l262 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 400 480 0 0 {name=CD16 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 450 0 0 {name=l263 lab=VDD}
C {lab_pin.sym} 400 510 0 0 {name=l264 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 460 480 0 0 {name=CD17 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 450 0 0 {name=l265 lab=VDD}
C {lab_pin.sym} 460 510 0 0 {name=l266 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 520 480 0 0 {name=CD18 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 450 0 0 {name=l267 lab=VDD}
C {lab_pin.sym} 520 510 0 0 {name=l268 lab=VDD}
