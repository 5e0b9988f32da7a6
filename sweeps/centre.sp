* centre.sp -- class-AB centre against a slow supply drop after release
* ----------------------------------------------------------------------------

.include ../benches/harness.inc
.include ../benches/load.inc

vens    ENS   0 pwl(0 0 0.2u 0 0.202u {vdd}) td=2u
vtens   TENS  0 0
vtsgns  TSGNS 0 0
isen    0 SEN 0

* Supply falls by 60 mV over 10 us, 20 us after power-up, and is then held
* for 2 ms while the pseudo-resistors pull the mirror gates back

* I(MP1) and I(MN1) are read in their cascodes MP5 and MN5, which carry the
* same current, because extraction renumbers the devices of the drawn core
* Step guide: edges every 10 ns for the first 12 us keep the solver's steps
* short through the wake-up, where long steps stopped ngspice with 'timestep
* too small' at the sensor node. It drives nothing of the follower.
vguide  GUIDE 0 pulse(0 1 0 1n 1n 4n 10n 1200)
rguide  GUIDE 0 1meg

.control
let ramp = @vdd[pwl]
let vnom = ramp[3]
let vlow = vnom - 0.06
alter @vdd[pwl] = [ 0 0 1e-6 $&vnom 20e-6 $&vnom 30e-6 $&vlow 3e-3 $&vlow ]
save all @n.xdut.xphalf.xcas.xm5.nsg13_lv_pmos[ids] @n.xdut.xnhalf.xcas.xm5.nsg13_lv_nmos[ids]
tran 5n 2.032m 0 200n uic
let imp1 = abs(@n.xdut.xphalf.xcas.xm5.nsg13_lv_pmos[ids])
let imn1 = abs(@n.xdut.xnhalf.xcas.xm5.nsg13_lv_nmos[ids])
meas tran before avg imp1 from=18u   to=19u
meas tran after  avg imp1 from=38u   to=40u
meas tran late   avg imp1 from=0.53m to=0.532m
meas tran last   avg imp1 from=2.03m to=2.032m
meas tran nafter avg imn1 from=38u   to=40u
let value = 1e6 * before
echo "centre_before_ua = $&value"
let value = 1e6 * after
echo "centre_after_ua = $&value"
let value = 1e6 * nafter
echo "centre_n_after_ua = $&value"
let value = 1e6 * late
echo "centre_500us_ua = $&value"
let value = 1e6 * last
echo "centre_2ms_ua = $&value"
let value = 100 * (after - before) / before
echo "centre_step_pct = $&value"
let value = 100 * (last - after) / (before - after)
echo "recovered_2ms_pct = $&value"
.endc
.end
