* powerdown.sp -- power-down current over 1 ms, and the share of each block
* ----------------------------------------------------------------------------

.include ../benches/harness.inc
.include ../benches/load.inc

* Enabled from 0.2 us to 6 us, then power-down for 1 ms
vens    ENS   0 pwl(0 0 0.2u 0 0.202u {vdd} 6u {vdd} 6.002u 0) td=2u
vtens   TENS  0 0
vtsgns  TSGNS 0 0
isen    0 SEN 0

* ----------------------------------------------------------------------------
* Second copy of the follower, held in power-down, each block on its own
* supply ammeter. Same nets as the top level in spice/keiva.spice.
* ----------------------------------------------------------------------------
vsplit  SVDD  0     {vdd}
va_wake SVDD  SVW   0
va_bias SVDD  SVB   0
va_inl  SVDD  SVI   0
va_ncas SVDD  SVNC  0
va_pcor SVDD  SVPC  0
va_pcas SVDD  SVPA  0
va_inj  SVDD  SVJ   0
vs_mid  SMID  0     {vdd/2}
rs_en   SEN_L SEN_P 1k
vs_en   SEN_L 0     0
rs_sen  SIN   0     10meg
rs_load SOUT  SMID  5k
xs_wake SVW  0 SEN_P SIBOK SVBP SENI SENIB SRSTF SRSTFB SRSTS SRSTSB SRDY keiva_wake
xs_bias SVB  0 SENI SENIB SIBOK SVBN SVBNC SVBP SVBPC SVB_ SVDTN SVDTP SVNQ SVPQ keiva_bias
xs_inl  SVI  0 SIN SGX SVB_ SVBN SVBNC SVBP SENIB SRSTS SRSTSB SRSTF SSREG SSREG SGB SENI keiva_inloop
xs_ncor 0 SGB SGN SDN1 SDN2 SAN3 SAN4 SFN3 SFN4 SSN3 SSN4 SVNQ SVDTN SRSTF SRSTS SRSTSB keiva_ncore
xs_ncas SVNC 0 SIN SOUT SDN1 SDN2 SAN3 SAN4 SVBP SENIB keiva_ncas
xs_pcor SVPC 0 SGB SGP SDP1 SDP2 SAP3 SAP4 SFP3 SFP4 SSP3 SSP4 SVPQ SVDTP SRSTF SRSTFB SRSTS SRSTSB keiva_pcore
xs_pcas SVPA 0 SIN SOUT SDP1 SDP2 SAP3 SAP4 SVBN SENI keiva_pcas
xs_inj  SVJ  0 SIN 0 0 SENI SVBN SVBNC SVBP SVBPC keiva_inject

.control
op
foreach block wake bias inl ncas pcor pcas inj
  let value = 1e9 * i(va_{$block})
  echo "ipd_{$block}_na = $&value"
end
let value = -1e9 * i(vs_mid)
echo "iout_pd_na = $&value"

tran 10n 1.008m 0 200n uic
let isupply = -i(vdd)
meas tran ipd_10us  avg isupply from=17u   to=18u
meas tran ipd_100us avg isupply from=107u  to=108u
meas tran ipd_1ms   avg isupply from=1.007m to=1.008m
let value = 1e9 * ipd_10us
echo "ipd_10us_na = $&value"
let value = 1e9 * ipd_100us
echo "ipd_100us_na = $&value"
let value = 1e9 * ipd_1ms
echo "ipd_1ms_na = $&value"
.endc
.end
