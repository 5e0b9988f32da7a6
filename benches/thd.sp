* thd.sp -- THD of the output current at 50 uA and 100 kHz
* ----------------------------------------------------------------------------

.include harness.inc
.include load.inc

vens    ENS   0 pwl(0 0 0.2u 0 0.202u {vdd}) td=2u
vtens   TENS  0 0
vtsgns  TSGNS 0 0

* Seven cycles from 4 us; the last five are analysed
.param amp = 50u
isen    0 SEN sin(0 {amp} 100k 6u 0 0)

.control
set wr_singlescale
set wr_vecnames
tran 2n 76u 6u 2n uic
let iin  = i(vin_pin)
let iout = -i(vout_pin)
wrdata thd.txt iin iout
.endc
.end
