* window.sp -- copy of -50 uA held for 1 ms of active time
* ----------------------------------------------------------------------------

.include harness.inc
.include load.inc

* Enable at 0.2 us with -50 uA present from power-up
vens    ENS   0 pwl(0 0 0.2u 0 0.202u {vdd}) td=2u
vtens   TENS  0 0
vtsgns  TSGNS 0 0
isen    0 SEN -50u

* Fine steps through the wake-up, then the solver's own steps while the
* follower holds; the floating gates leak over the whole millisecond
* Step guide: edges every 10 ns for the first 12 us keep the solver's steps
* short through the wake-up, where long steps stopped ngspice with 'timestep
* too small' at the sensor node. It drives nothing of the follower.
vguide  GUIDE 0 pulse(0 1 0 1n 1n 4n 10n 1200)
rguide  GUIDE 0 1meg

.control
set wr_singlescale
set wr_vecnames
tran 5n 1.006m 0 200n uic
let iin  = i(vin_pin)
let iout = -i(vout_pin)
wrdata window.txt iin iout
.endc
.end
