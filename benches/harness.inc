* ----------------------------------------------------------------------------
* harness.inc -- supply, sensor and pin drivers of every bench
* ----------------------------------------------------------------------------

.include ../spice/keiva.spice

* Supply and mid-supply reference, ramped at power-up. Every bench starts
* without an operating point (uic) and its own time base begins at 2 us.
vdd     VDD   0     pwl(0 0 1u {vdd})
vmid    MID   0     pwl(0 0 1u {vdd/2})

* Sensor: current source with 10 MOhm and 10 pF, pin current through vin_pin.
* The 10 Ohm breaks the loop of the sensor capacitor, the ammeter and the
* capacitance of IN, where ngspice stopped with 'timestep too small' at node
* sen as IBOK rose.
rsensor SEN   0     10meg
.param csen = 10p
csensor SEN   0     {csen}
vin_pin SEN   INS   0
rin_pin INS   IN    10

* Digital pins through 1 kOhm
ren     ENS   EN    1k
rten    TENS  TEN   1k
rtsgn   TSGNS TSGN  1k
crdy    RDY   0     10f

xdut VDD 0 IN OUT EN TEN TSGN RDY keiva

