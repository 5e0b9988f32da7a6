* pcore_tb.sp -- keiva_pcore plate coupling after reset and release
* ----------------------------------------------------------------------------

* ============================================================================
* Surroundings
* ============================================================================
* Ideal stand-ins for the bias, the cascodes and the input loop. The mirror
* drains and auxiliary drains are held by sources, so each floating gate
* sees only its own plates and devices. The run starts from zero (uic), and
* the 1 us of reset settles every node before the first step.
vsup    VDD   0     {vdd}
xrep    VPQ   VPQ   VDD   VDD   sg13_lv_pmos w=160u l=1u ng=16
irep    VPQ   0     5u
vdtp    VDTP  0     {vdd - 0.2}
vap3    AP3   0     {vdd - 0.4}
vap4    AP4   0     {vdd - 0.4}

* Resets released at 1 us, sense plates at 1.1 us
vrstf   RSTF  0     pwl(0 {vdd} 1u {vdd} 1.002u 0)
vrstfb  RSTFB 0     pwl(0 0 1u 0 1.002u {vdd})
vrsts   RSTS  0     pwl(0 {vdd} 1.1u {vdd} 1.102u 0)
vrstsb  RSTSB 0     pwl(0 0 1.1u 0 1.102u {vdd})

* 50 mV steps: DP1 at 2 us, DP2 at 3 us (both down), GX at 4 us
vdp1    DP1   0     pwl(0 {vdd - 0.2} 2u {vdd - 0.2} 2.01u {vdd - 0.25})
vdp2    DP2   0     pwl(0 {vdd - 0.2} 3u {vdd - 0.2} 3.01u {vdd - 0.25})
vgx     GX    0     pwl(0 0.48 4u 0.48 4.01u 0.53)

xdut VDD 0 GX GP DP1 DP2 AP3 AP4 FP3 FP4 SP3 SP4 VPQ VDTP RSTF RSTFB RSTS RSTSB keiva_pcore

.control
tran 1n 4.6u 0 2n uic
meas tran fp3_0 find v(FP3) at=1.9u
meas tran fp3_1 find v(FP3) at=2.5u
meas tran fp4_0 find v(FP4) at=2.9u
meas tran fp4_1 find v(FP4) at=3.5u
meas tran gp_0  find v(GP)  at=3.9u
meas tran gp_1  find v(GP)  at=4.5u
if fp3_1 = fp3_0 or fp4_1 = fp4_0 or gp_1 = gp_0
  echo "no step reached a plate"
  quit 1
end
let kf3 = (fp3_0 - fp3_1) / 0.05
let kf4 = (fp4_0 - fp4_1) / 0.05
let kbat = (gp_1 - gp_0) / 0.05
let kf_mismatch_pct = 200 * abs(kf3 - kf4) / (kf3 + kf4)
echo "kf3 = $&kf3"
echo "kf4 = $&kf4"
echo "kbat = $&kbat"
echo "kf_mismatch_pct = $&kf_mismatch_pct"
.endc
.end
