* keiva_wake block testbench
* ----------------------------------------------------------------------------
* wake_tb.sp -- keiva_wake sequence, detector and supply current
* ----------------------------------------------------------------------------

* ============================================================================
* Corner
* ============================================================================
* Switch these five lines together: ss_cold is mos_ss, res_wcs, cap_wcs,
* 1.08 V, -40 C and ff_hot is mos_ff, res_bcs, cap_bcs, 1.32 V, 85 C.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd = 1.2
.temp 27

.include ../../build/xschem/keiva_wake.spice

* Solver options of the whole-follower benches. Without the shunts the
* transient stopped on a too small timestep at timer and detector edges, where
* stacked off devices leave nodes held by femtoamperes. The 1 TOhm shunt adds
* about 0.15 nA to the power-down figure.
.options method=gear reltol=1e-4 trtol=1 cshunt=1e-16 rshunt=1e12 vntol=1e-5

* ============================================================================
* Bias stand-in
* ============================================================================
* A diode-connected bias unit fed by an ideal 5 uA sink while EN is high.
* VBP is pulled to VDD otherwise, as the bias does in power-down.
.subckt tb_bias vdd en vbp
xunit vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1
bsink vbp 0 i = v(en) > v(vdd)/2 ? 5u * min(1, max(0, v(vbp)/0.05)) : 0
bpull vdd vbp i = v(en) > v(vdd)/2 ? 0 : (v(vdd) - v(vbp))/1k
.ends

* Block with its loads, EN through 1 kOhm and its pin load, bias stand-in on
* its own supply
.subckt tb_cell vdd vddb ens ibok vbp eni enib rstf rstfb rsts rstsb rdy
ren ens en 1k
cen en 0 20f
xdut vdd 0 en ibok vbp eni enib rstf rstfb rsts rstsb rdy keiva_wake
ceni eni 0 2p
cenib enib 0 2p
crstf rstf 0 1p
crstfb rstfb 0 1p
crsts rsts 0 1p
crstsb rstsb 0 1p
crdy rdy 0 20f
xbias vddb en vbp tb_bias
.ends

* ============================================================================
* Cases
* ============================================================================
* Supplies of cases 1 to 4 and 8 rise in 0.3 us with EN low, since the
* transient starts without an operating point.
vbias vbias 0 pwl(0 0 0.3u {vdd})

* 1  EN at 20 us, IBOK 0.5 us later, EN falls at 27 us after ready
vdd1 vdd1 0 pwl(0 0 0.3u {vdd})
ven1 ens1 0 pwl(0 0 20u 0 20.002u {vdd} 27u {vdd} 27.002u 0)
vib1 ibok1 0 pwl(0 0 20.5u 0 20.502u {vdd} 27u {vdd} 27.002u 0)
x1 vdd1 vbias ens1 ibok1 vbp1 eni1 enib1 rstf1 rstfb1 rsts1 rstsb1 rdy1 tb_cell

* 2  IBOK 50 ns after EN, so the minimum timer sets the release
vdd2 vdd2 0 pwl(0 0 0.3u {vdd})
ven2 ens2 0 pwl(0 0 1u 0 1.002u {vdd})
vib2 ibok2 0 pwl(0 0 1.05u 0 1.052u {vdd})
x2 vdd2 vbias ens2 ibok2 vbp2 eni2 enib2 rstf2 rstfb2 rsts2 rstsb2 rdy2 tb_cell

* 3  IBOK late, 2 us after EN
vdd3 vdd3 0 pwl(0 0 0.3u {vdd})
ven3 ens3 0 pwl(0 0 1u 0 1.002u {vdd})
vib3 ibok3 0 pwl(0 0 3u 0 3.002u {vdd})
x3 vdd3 vbias ens3 ibok3 vbp3 eni3 enib3 rstf3 rstfb3 rsts3 rstsb3 rdy3 tb_cell

* 4  EN falls at 1.3 us, mid-sequence, and rises again at 2 us
vdd4 vdd4 0 pwl(0 0 0.3u {vdd})
ven4 ens4 0 pwl(0 0 1u 0 1.002u {vdd} 1.3u {vdd} 1.302u 0 2u 0 2.002u {vdd})
vib4 ibok4 0 pwl(0 0 2.5u 0 2.502u {vdd})
x4 vdd4 vbias ens4 ibok4 vbp4 eni4 enib4 rstf4 rstfb4 rsts4 rstsb4 rdy4 tb_cell

* 5  Supply ramp from 0 V to the corner supply in 10 us with EN tied to VDD
* IBOK follows VDD from 0.5 us on, earlier than any real bias, so only the
* detector and the supply-settled hold keep the reset.
vdd5 vdd5 0 pwl(0 0 10u {vdd})
ven5 ens5 vdd5 0
bib5 ibok5 0 v = time > 0.5u ? v(vdd5) : 0
x5 vdd5 vdd5 ens5 ibok5 vbp5 eni5 enib5 rstf5 rstfb5 rsts5 rstsb5 rdy5 tb_cell

* 6  Supply ramp from 0 V to 1.32 V in 10 us with EN tied to VDD
vdd6 vdd6 0 pwl(0 0 10u 1.32)
ven6 ens6 vdd6 0
bib6 ibok6 0 v = time > 0.5u ? v(vdd6) : 0
x6 vdd6 vdd6 ens6 ibok6 vbp6 eni6 enib6 rstf6 rstfb6 rsts6 rstsb6 rdy6 tb_cell

* 7  Slow supply triangle with EN tied to VDD, 0 V to 1.32 V and back to
* 0.3 V at 44 mV/us, for the rising and falling detector trips. The rising
* trip is read before the first release above 0.44 V (10 us), since the rise
* detector pulls DET low again on the rest of the rise.
vdd7 vdd7 0 pwl(0 0 30u 1.32 53.2u 0.3)
ven7 ens7 vdd7 0
bib7 ibok7 0 v = time > 0.5u ? v(vdd7) : 0
x7 vdd7 vdd7 ens7 ibok7 vbp7 eni7 enib7 rstf7 rstfb7 rsts7 rstsb7 rdy7 tb_cell

* 8  Supply steps of 30 mV after ready, down at 8 us and up at 9 us
vdd8 vdd8 0 pwl(0 0 0.3u {vdd} 8u {vdd} 8.002u {vdd-0.03} 9u {vdd-0.03} 9.002u {vdd})
ven8 ens8 0 pwl(0 0 1u 0 1.002u {vdd})
vib8 ibok8 0 pwl(0 0 1.5u 0 1.502u {vdd})
x8 vdd8 vbias ens8 ibok8 vbp8 eni8 enib8 rstf8 rstfb8 rsts8 rstsb8 rdy8 tb_cell

* 9  Supply ramp from 0 V to the corner supply in 100 us with EN tied to VDD,
* slower than the settled hold sees, so the rise detector repeats the reset
vdd9 vdd9 0 pwl(0 0 100u {vdd})
ven9 ens9 vdd9 0
bib9 ibok9 0 v = time > 0.5u ? v(vdd9) : 0
x9 vdd9 vdd9 ens9 ibok9 vbp9 eni9 enib9 rstf9 rstfb9 rsts9 rstsb9 rdy9 tb_cell

* 10 Supply rising at 4 mV/us from 5 us, after ready, for the rise threshold
vdd10 vdd10 0 pwl(0 0 0.3u {vdd} 5u {vdd} 20u {vdd+0.06})
ven10 ens10 0 pwl(0 0 1u 0 1.002u {vdd})
vib10 ibok10 0 pwl(0 0 1.5u 0 1.502u {vdd})
x10 vdd10 vdd10 ens10 ibok10 vbp10 eni10 enib10 rstf10 rstfb10 rsts10 rstsb10 rdy10 tb_cell

* ============================================================================
* Run and figures
* ============================================================================
.control
set num_threads=1
save v(vdd1) v(ens1) v(rstf1) v(rstfb1) v(rsts1) v(rstsb1) v(rdy1) v(eni1) v(enib1) i(vdd1)
save v(ens2) v(rstf2) v(rsts2) v(rdy2)
save v(ens3) v(rstf3) v(rsts3) v(rdy3)
save v(ens4) v(eni4) v(rstf4) v(rsts4) v(rdy4)
save v(vdd5) v(x5.xdut.det) v(x5.xdut.ramp_q) v(rstf5) v(rsts5) v(rdy5)
save v(vdd6) v(x6.xdut.det) v(x6.xdut.ramp_q) v(rstf6)
save v(vdd7) v(x7.xdut.det) v(rstf7)
save v(vdd8) v(x8.xdut.det) v(rstf8) v(rdy8)
save v(vdd9) v(rstf9) v(rsts9) v(rdy9)
save v(vdd10) v(rsts10) v(rdy10)
tran 0.5n 110u 0 5n uic

let vh = vecmax(v(vdd1))/2
let lo = vecmax(v(vdd1))/10
let hi = vecmax(v(vdd1))*0.9
let half5 = v(vdd5)/2
let half6 = v(vdd6)/2
let half7 = v(vdd7)/2
let half9 = v(vdd9)/2
let half10 = v(vdd10)/2

* normal wake-up
meas tran t_en_rstf    trig v(ens1) val=$&vh rise=1 td=15u targ v(rstf1) val=$&vh fall=1 td=15u
meas tran t_rstf_rsts  trig v(rstf1) val=$&vh fall=1 td=15u targ v(rsts1) val=$&vh fall=1 td=15u
meas tran t_rsts_rdy   trig v(rsts1) val=$&vh fall=1 td=15u targ v(rdy1) val=$&vh rise=1 td=15u
meas tran t_min_timer  trig v(ens2) val=$&vh rise=1 targ v(rstf2) val=$&vh fall=1
meas tran t_rstf_rsts2 trig v(rstf2) val=$&vh fall=1 targ v(rsts2) val=$&vh fall=1
meas tran t_late_ibok  trig v(ens3) val=$&vh rise=1 targ v(rstf3) val=$&vh fall=1

* EN falling after ready
meas tran t_off_eni    trig v(ens1) val=$&vh fall=1 td=15u targ v(eni1) val=$&vh fall=1 td=15u
meas tran t_off_rstf   trig v(ens1) val=$&vh fall=1 td=15u targ v(rstf1) val=$&vh rise=1 td=15u
meas tran t_off_rsts   trig v(ens1) val=$&vh fall=1 td=15u targ v(rsts1) val=$&vh rise=1 td=15u
meas tran t_off_rdy    trig v(ens1) val=$&vh fall=1 td=15u targ v(rdy1) val=$&vh fall=1 td=15u

* EN interrupted mid-sequence
meas tran t_int_eni    trig v(ens4) val=$&vh fall=1 targ v(eni4) val=$&vh fall=1
meas tran rstf_int_min min v(rstf4) from=1.1u to=2.1u
meas tran t_int_rstf   trig v(ens4) val=$&vh rise=2 targ v(rstf4) val=$&vh fall=1
meas tran t_int_rsts   trig v(rstf4) val=$&vh fall=1 targ v(rsts4) val=$&vh fall=1

* edges, 10 % to 90 %
meas tran tr_eni    trig v(eni1) val=$&lo rise=1 td=15u targ v(eni1) val=$&hi rise=1 td=15u
meas tran tf_eni    trig v(eni1) val=$&hi fall=1 td=15u targ v(eni1) val=$&lo fall=1 td=15u
meas tran tr_enib   trig v(enib1) val=$&lo rise=1 td=15u targ v(enib1) val=$&hi rise=1 td=15u
meas tran tf_enib   trig v(enib1) val=$&hi fall=1 td=15u targ v(enib1) val=$&lo fall=1 td=15u
meas tran tf_rstf   trig v(rstf1) val=$&hi fall=1 td=15u targ v(rstf1) val=$&lo fall=1 td=15u
meas tran tr_rstf   trig v(rstf1) val=$&lo rise=1 td=15u targ v(rstf1) val=$&hi rise=1 td=15u
meas tran tr_rstfb  trig v(rstfb1) val=$&lo rise=1 td=15u targ v(rstfb1) val=$&hi rise=1 td=15u
meas tran tf_rstfb  trig v(rstfb1) val=$&hi fall=1 td=15u targ v(rstfb1) val=$&lo fall=1 td=15u
meas tran tf_rsts   trig v(rsts1) val=$&hi fall=1 td=15u targ v(rsts1) val=$&lo fall=1 td=15u
meas tran tr_rsts   trig v(rsts1) val=$&lo rise=1 td=15u targ v(rsts1) val=$&hi rise=1 td=15u
meas tran tr_rstsb  trig v(rstsb1) val=$&lo rise=1 td=15u targ v(rstsb1) val=$&hi rise=1 td=15u
meas tran tf_rstsb  trig v(rstsb1) val=$&hi fall=1 td=15u targ v(rstsb1) val=$&lo fall=1 td=15u

* supply ramp and settled hold
meas tran t_trip   when v(x5.xdut.det)=half5 rise=last
meas tran v_trip   find v(vdd5) when v(x5.xdut.det)=half5 rise=last
meas tran t_settle when v(x5.xdut.ramp_q)=half5 rise=last
meas tran t_ramp_rstf when v(rstf5)=half5 fall=last
meas tran t_settle6 when v(x6.xdut.ramp_q)=half6 rise=last
meas tran t_ramp_rstf6 when v(rstf6)=half6 fall=last

* slow triangle, detector trips
meas tran t_rel7 when v(rstf7)=half7 fall=1 from=10u
meas tran v_rise7 find v(vdd7) when v(x7.xdut.det)=half7 rise=last from=0.1u to=$&t_rel7
meas tran v_fall7 find v(vdd7) when v(x7.xdut.det)=half7 fall=last from=30u

* supply steps after ready
meas tran det8_min min v(x8.xdut.det) from=7.9u to=10u
meas tran rstf8_max max v(rstf8) from=7.9u to=10u
meas tran rdy8_min min v(rdy8) from=7.9u to=10u

* slow ramp, last release against the end of the ramp
meas tran t_rsts9 when v(rsts9)=half9 fall=last
meas tran v_rsts9 find v(vdd9) when v(rsts9)=half9 fall=last

* rise threshold after ready: VDD at each RDY fall, against the supply at the
* release before it
meas tran v_rise10 find v(vdd10) when v(rdy10)=half10 fall=1 from=5u
meas tran t_rise10 when v(rdy10)=half10 fall=1 from=5u
meas tran t_back10 when v(rdy10)=half10 rise=1 from=5u
meas tran v_back10 find v(vdd10) when v(rsts10)=half10 fall=1 from=5u
meas tran v_next10 find v(vdd10) when v(rdy10)=half10 fall=2 from=5u

* supply current, power-down before EN rises and on after ready
meas tran i_pd avg i(vdd1) from=18u to=19.9u
meas tran i_on avg i(vdd1) from=25u to=26.5u

let t_settle_ramp = t_settle - 10u
let t_after_ramp = t_ramp_rstf - 10u
let t_settle_ramp6 = t_settle6 - 10u
let t_after_ramp6 = t_ramp_rstf6 - 10u
let v_hyst7 = v_rise7 - v_fall7
let t_after_ramp9 = t_rsts9 - 100u
let dv_release9 = (vecmax(v(vdd9)) - v_rsts9)*1e3
let dv_rise10 = (v_rise10 - vecmax(v(vdd1)))*1e3
let t_rereset10 = t_back10 - t_rise10
let dv_next10 = (v_next10 - v_back10)*1e3
let i_pd_na = -i_pd*1e9
let i_on_ua = -i_on*1e6
echo t_settle_ramp = $&t_settle_ramp
echo t_after_ramp = $&t_after_ramp
echo t_settle_ramp6 = $&t_settle_ramp6
echo t_after_ramp6 = $&t_after_ramp6
echo v_hyst7 = $&v_hyst7
echo t_after_ramp9 = $&t_after_ramp9
echo dv_release9 = $&dv_release9
echo dv_rise10 = $&dv_rise10
echo t_rereset10 = $&t_rereset10
echo dv_next10 = $&dv_next10
echo i_pd_na = $&i_pd_na
echo i_on_ua = $&i_on_ua
.endc

.end
