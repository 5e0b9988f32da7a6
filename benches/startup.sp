* startup.sp -- bias start-up from an EN edge and from a supply ramp
* ----------------------------------------------------------------------------

.include harness.inc
.include load.inc

* Follower 1: supply stable, EN rising at 0.2 us
vens    ENS   0 pwl(0 0 0.2u 0 0.202u {vdd}) td=2u
vtens   TENS  0 0
vtsgns  TSGNS 0 0
isen    0 SEN 0

* Follower 2: EN tied high through 1 kOhm while VDD ramps in 10 us; 0 uA
* until 20 us, then +10 uA
vramp   RVDD  0 pwl(0 0 10u {vdd}) td=2u
vrmid   RMID  0 pwl(0 0 10u {vdd/2}) td=2u
rren    RVDD  REN   1k
rrten   RTEN  0     1k
rrtsgn  RTSGN 0     1k
crrdy   RRDY  0     10f
rrsen   RSEN  0     10meg
crsen   RSEN  0     10p
irsen   0     RSEN  pwl(0 0 2u 0 22u 0 22.05u 10u)
vrin    RSEN  RINS  0
rrin    RINS  RIN   10
vrout   ROUT  RLOAD 0
rrload  RLOAD RMID  5k
crload  RLOAD 0     2p
xramp RVDD 0 RIN ROUT REN RTEN RTSGN RRDY keiva

* I(MP1) and I(MN1) are read in their cascodes MP5 and MN5, which carry the
* same current, because extraction renumbers the devices of the drawn core
.control
set wr_singlescale
set wr_vecnames
save all @n.xdut.xbias.xmnl.nsg13_lv_nmos[ids] @n.xramp.xbias.xmnl.nsg13_lv_nmos[ids]
+ @n.xramp.xphalf.xcas.xm5.nsg13_lv_pmos[ids]
tran 5n 27u 0 5n uic
let ibias  = abs(@n.xdut.xbias.xmnl.nsg13_lv_nmos[ids])
let ibiasr = abs(@n.xramp.xbias.xmnl.nsg13_lv_nmos[ids])
let imp1r  = abs(@n.xramp.xphalf.xcas.xm5.nsg13_lv_pmos[ids])
let iinr   = i(vrin)
let ioutr  = -i(vrout)
wrdata startup.txt ibias ibiasr imp1r iinr ioutr v(ens)
.endc
.end
