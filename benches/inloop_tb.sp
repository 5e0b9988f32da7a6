* inloop_tb.sp -- keiva_inloop alone: balance of the class-A source and sink
* ----------------------------------------------------------------------------

* ============================================================================
* Surroundings
* ============================================================================
* Ideal stand-ins for the bias generator and the sequencer. VBN comes from a
* bias unit fed by 5 uA, as in keiva_bias; the cascode, MP7 and load lines
* are held at their typical levels. IN and GX are held at their operating
* levels, so the current into the two sources is I(source) - I(sink).
vsup    VDD   0     pwl(0 0 0.2u {vdd})
irep    VDD   VBN   5u
xrep    VBN   VBN   0     0     sg13_lv_nmos w=2u l=2u ng=1
vbnc    VBNC  0     0.60
vbp     VBP   0     pwl(0 0 0.2u {vdd - 0.59})
vb      VB    0     0.23

* Enable at 0.5 us, RSTF falls at 1.5 us, RSTS at 1.6 us
veni    ENI   0     pwl(0 0 0.5u 0 0.502u {vdd})
venib   ENIB  0     pwl(0 0 0.2u {vdd} 0.5u {vdd} 0.502u 0)
vrstf   RSTF  0     pwl(0 0 0.2u {vdd} 1.5u {vdd} 1.502u 0)
vrsts   RSTS  0     pwl(0 0 0.2u {vdd} 1.6u {vdd} 1.602u 0)
vrstsb  RSTSB 0     pwl(0 0 1.6u 0 1.602u {vdd})

* Held operating levels of IN and GX, and the batteries' load on GB
vin     IN    0     0.72
vgx     GX    0     0.49
cgb     GB    0     2p

xdut VDD 0 IN GX VB VBN VBNC VBP ENIB RSTS RSTSB RSTF SREG SREG GB ENI keiva_inloop

.control
tran 2n 5u 0 2n uic
meas tran iin avg i(vin) from=4u to=5u
meas tran igx avg i(vgx) from=4u to=5u
meas tran isup avg i(vsup) from=4u to=5u
let balance_ua = -1e6 * (iin + igx)
let class_a_ua = 1e6 * iin
let supply_ua = -1e6 * isup
echo "balance_ua = $&balance_ua"
echo "class_a_ua = $&class_a_ua"
echo "supply_ua = $&supply_ua"
.endc
.end
