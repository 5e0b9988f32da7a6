* ncore_tb.sp -- keiva_ncore plate coupling after reset and release
* ----------------------------------------------------------------------------

* ============================================================================
* Surroundings
* ============================================================================
* Ideal stand-ins for the bias, the cascodes and the input loop. The mirror
* drains and auxiliary drains are held by sources, so each floating gate
* sees only its own plates and devices. The run starts from zero (uic), and
* the 1 us of reset settles every node before the first step.
vsup    VDDB  0     {vdd}
irep    VDDB  VNQ   5u
xrep    VNQ   VNQ   0     0     sg13_lv_nmos w=80u l=2u ng=8
vdtn    VDTN  0     0.2
van3    AN3   0     0.4
van4    AN4   0     0.4

* Resets released at 1 us, sense plates at 1.1 us
vrstf   RSTF  0     pwl(0 {vdd} 1u {vdd} 1.002u 0)
vrsts   RSTS  0     pwl(0 {vdd} 1.1u {vdd} 1.102u 0)
vrstsb  RSTSB 0     pwl(0 0 1.1u 0 1.102u {vdd})

* 50 mV steps: DN1 at 2 us, DN2 at 3 us, GX at 4 us
vdn1    DN1   0     pwl(0 0.2 2u 0.2 2.01u 0.25)
vdn2    DN2   0     pwl(0 0.2 3u 0.2 3.01u 0.25)
vgx     GX    0     pwl(0 0.48 4u 0.48 4.01u 0.53)

xdut 0 GX GN DN1 DN2 AN3 AN4 FN3 FN4 SP3 SP4 VNQ VDTN RSTF RSTS RSTSB keiva_ncore

.control
tran 1n 4.6u 0 2n uic
meas tran fn3_0 find v(FN3) at=1.9u
meas tran fn3_1 find v(FN3) at=2.5u
meas tran fn4_0 find v(FN4) at=2.9u
meas tran fn4_1 find v(FN4) at=3.5u
meas tran gn_0  find v(GN)  at=3.9u
meas tran gn_1  find v(GN)  at=4.5u
if fn3_1 = fn3_0 or fn4_1 = fn4_0 or gn_1 = gn_0
  echo "no step reached a plate"
  quit 1
end
let kf3 = (fn3_1 - fn3_0) / 0.05
let kf4 = (fn4_1 - fn4_0) / 0.05
let kbat = (gn_1 - gn_0) / 0.05
let kf_mismatch_pct = 200 * abs(kf3 - kf4) / (kf3 + kf4)
echo "kf3 = $&kf3"
echo "kf4 = $&kf4"
echo "kbat = $&kbat"
echo "kf_mismatch_pct = $&kf_mismatch_pct"
.endc
.end
