* step.sp -- step response of the copy to +-50 uA sensor steps
* ----------------------------------------------------------------------------

.include ../benches/harness.inc
.include ../benches/load.inc

vens    ENS   0 pwl(0 0 0.2u 0 0.202u {vdd}) td=2u
vtens   TENS  0 0
vtsgns  TSGNS 0 0

* 0, then +50 uA at 4 us, -50 uA at 16 us, 0 at 28 us, 50 ns edges.
* 12 us a level leaves 10 us for the settling of a 1 nF sensor.
isen    0 SEN pwl(0 0 6u 0 6.05u 50u 18u 50u 18.05u -50u 30u -50u 30.05u 0)

.control
set wr_singlescale
set wr_vecnames
tran 5n 42u 0 5n uic
let iin  = i(vin_pin)
let iout = -i(vout_pin)
wrdata step.txt iin iout
.endc
.end
