* supply.sp -- idle and power-down supply current, class-AB centre
* ----------------------------------------------------------------------------

.include harness.inc
.include load.inc

* Enabled from 0.2 us to 6 us, then power-down
vens    ENS   0 pwl(0 0 0.2u 0 0.202u {vdd} 6u {vdd} 6.002u 0) td=2u
vtens   TENS  0 0
vtsgns  TSGNS 0 0
isen    0 SEN 0

* I(MP1) and I(MN1) are read in their cascodes MP5 and MN5, which carry the
* same current, because extraction renumbers the devices of the drawn core
.control
set wr_singlescale
set wr_vecnames
save all @n.xdut.xphalf.xcas.xm5.nsg13_lv_pmos[ids] @n.xdut.xnhalf.xcas.xm5.nsg13_lv_nmos[ids]
tran 5n 22u 0 5n uic
let isupply = -i(vdd)
let imp1 = abs(@n.xdut.xphalf.xcas.xm5.nsg13_lv_pmos[ids])
let imn1 = abs(@n.xdut.xnhalf.xcas.xm5.nsg13_lv_nmos[ids])
wrdata supply.txt isupply imp1 imn1
.endc
.end
