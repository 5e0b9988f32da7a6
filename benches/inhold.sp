* inhold.sp -- V(IN) held through the wake-up reset, output after release
* ----------------------------------------------------------------------------

.include harness.inc
.include load.inc

.param iwake = 10u

vens    ENS   0 pwl(0 0 0.2u 0 0.202u {vdd}) td=2u
vtens   TENS  0 0
vtsgns  TSGNS 0 0

* Sensor current present from power-up, so it is already flowing before EN
isen    0 SEN {iwake}

.control
set wr_singlescale
set wr_vecnames
save i(vout_pin) v(ens) v(in) v(xdut.rsts) v(rdy)
tran 2n 14u 0 2n uic
let iout = -i(vout_pin)
let rsts = v(xdut.rsts)
wrdata inhold.txt iout v(ens) v(in) rsts v(rdy)
.endc
.end
