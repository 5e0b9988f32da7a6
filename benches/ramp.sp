* ramp.sp -- power-on by a slow supply ramp with EN tied high
* ----------------------------------------------------------------------------

.include ../spice/keiva.spice

* Supply and mid-supply ramp from 0 V in tramp; EN follows VDD through 1 kOhm
.param tramp = 100u
vdd     VDD   0     pwl(0 0 {tramp} {vdd})
vmid    MID   0     pwl(0 0 {tramp} {vdd/2})
ren     VDD   EN    1k
rten    TEN   0     1k
rtsgn   TSGN  0     1k
crdy    RDY   0     10f

* Pin loads of the logic inputs
cen     EN    0     20f
cten    TEN   0     20f
ctsgn   TSGN  0     20f

* Sensor: 0 uA until 15 us after the ramp, then +50, -50 and +10 uA for 5 us each
rsensor SEN   0     10meg
.param csen = 10p
csensor SEN   0     {csen}
isen    0     SEN   pwl(0 0 {tramp+15u} 0 {tramp+15.05u} 50u {tramp+20u} 50u {tramp+20.05u} -50u
+                       {tramp+25u} -50u {tramp+25.05u} 10u)
vin_pin SEN   INS   0
rin_pin INS   IN    10

xdut VDD 0 IN OUT EN TEN TSGN RDY keiva

.include load.inc

* I(MP1) is read in its cascode MP5, as in the supply bench
.tran 5n {tramp+30u} 0 5n uic
.control
set wr_singlescale
set wr_vecnames
save vdd#branch vin_pin#branch vout_pin#branch v(vdd) v(rdy) @n.xdut.xphalf.xcas.xm5.nsg13_lv_pmos[ids]
run
let isupply = -i(vdd)
let imp1    = abs(@n.xdut.xphalf.xcas.xm5.nsg13_lv_pmos[ids])
let iin     = i(vin_pin)
let iout    = -i(vout_pin)
wrdata ramp.txt isupply imp1 iin iout v(vdd) v(rdy)
.endc
.end
