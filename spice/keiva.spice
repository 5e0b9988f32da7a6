* ----------------------------------------------------------------------------
* keiva.spice -- class-AB current follower, top level
* ----------------------------------------------------------------------------

.include keiva_nhalf.spice
.include keiva_phalf.spice

.subckt keiva VDD VSS IN OUT EN TEN TSGN RDY

* Sequencing and bias
xwake   VDD VSS EN IBOK VBP ENI ENIB RSTF RSTFB RSTS RSTSB RDY keiva_wake
xbias   VDD VSS ENI ENIB IBOK VBN VBNC VBP VBPC VB VDTN VDTP VNQ VPQ keiva_bias

* Input loop and mirror halves. The N battery hangs on the GX buffer (GB) and
* Cbat on GX itself, so the rise of GB at wake-up does not load VPQ
xinloop VDD VSS IN GX VB VBN VBNC VBP ENIB RSTS RSTSB RSTF SREG SREG GB ENI keiva_inloop
xnhalf  VDD VSS IN OUT GB GN VNQ VDTN VBP RSTF RSTS RSTSB ENIB keiva_nhalf
xphalf  VDD VSS IN OUT GX GP VPQ VDTP VBN RSTF RSTFB RSTS RSTSB ENI keiva_phalf

* Test injector
xinject VDD VSS IN TEN TSGN ENI VBN VBNC VBP VBPC keiva_inject
.ends keiva
