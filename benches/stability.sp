* stability.sp -- loop gain of the input loop, the cascode loops and the sink regulator
* ----------------------------------------------------------------------------

.include harness.inc
.include load.inc

vens    ENS   0 pwl(0 0 0.2u 0 0.202u {vdd}) td=2u
vtens   TENS  0 0
vtsgns  TSGNS 0 0

* 0 uA, then +50 uA and -50 uA, each held 2 us
isen    0 SEN pwl(0 0 2u 0 6.5u 0 6.55u 50u 8.5u 50u 8.55u -50u)

* ----------------------------------------------------------------------------
* Small-signal copy of the analog core. It is unpowered during the transient.
* For each operating point the whole follower is switched off, and the copy
* takes the supply, bias lines and control levels that the follower had at
* that moment. The bias network and the sequencer are not in the copy: their
* lines are held by sources, so their own loops are not part of these margins.
* ----------------------------------------------------------------------------

va_vdd   AVDD  0 0
va_vbn   AVBN  0 0
va_vbnc  AVBNC 0 0
va_vbp   AVBP  0 0
va_vbpc  AVBPC 0 0
va_vb    AVB   0 0
va_vdtn  AVDTN 0 0
va_vdtp  AVDTP 0 0
va_vnq   AVNQ  0 0
va_vpq   AVPQ  0 0
va_eni   AENI  0 0
va_enib  AENIB 0 0
va_rstf  ARSTF 0 0
va_rstfb ARSTFB 0 0
va_rsts  ARSTS 0 0
va_rstsb ARSTSB 0 0

ra_sen   ASEN  0 10meg
ca_sen   ASEN  0 {csen}
ia_sen   0     ASEN dc 0
va_in    ASEN  AIN  0
va_out   AOUT  ALOAD 0
ra_load  ALOAD AMID 5k
ca_load  ALOAD 0 2p
ea_mid   AMID  0 AVDD 0 0.5

xainloop AVDD 0 AIN AGX AVB AVBN AVBNC AVBP AENIB ARSTS ARSTSB ARSTF ASAI ASG AGB AENI keiva_inloop
xancore  0 AGB AGN ADN1 ADN2 AAN3I AAN4I AFN3 AFN4 ASN3 ASN4 AVNQ AVDTN ARSTF ARSTS ARSTSB keiva_ncore
xancas   AVDD 0 AINC AOUT ADN1 ADN2 AAN3 AAN4 AVBP AENIB keiva_ncas
xapcore  AVDD 0 AGX AGP ADP1 ADP2 AAP3I AAP4I AFP3 AFP4 ASP3 ASP4 AVPQ AVDTP ARSTF ARSTFB ARSTS ARSTSB keiva_pcore
xapcas   AVDD 0 AINC AOUT ADP1 ADP2 AAP3 AAP4 AVBN AENI keiva_pcas
xainject AVDD 0 AIN 0 0 AENI AVBN AVBNC AVBP AVBPC keiva_inject

* Tian probes: series source from the driving side x to the loaded side,
* shunt source into x. The input loop is broken at IN, between the mirror
* cascodes and the rest of the node, since GX reaches the mirrors over two
* paths (the GX buffer to the N battery, and Cbat to GP).
vb_gx   AINC  AIN   dc 0 ac 0
ib_gx   0     AINC  dc 0 ac 0
vb_an3  AAN3I AAN3  dc 0 ac 0
ib_an3  0     AAN3I dc 0 ac 0
vb_an4  AAN4I AAN4  dc 0 ac 0
ib_an4  0     AAN4I dc 0 ac 0
vb_ap3  AAP3I AAP3  dc 0 ac 0
ib_ap3  0     AAP3I dc 0 ac 0
vb_ap4  AAP4I AAP4  dc 0 ac 0
ib_ap4  0     AAP4I dc 0 ac 0
vb_sa   ASAI  ASG   dc 0 ac 0
ib_sa   0     ASAI  dc 0 ac 0

* Charge pins: each floating node of the copy is fed through 1 GH from a
* source that follows its driving plate with the node's own capacitive ratio,
* which is read at 1 MHz where the pins are open. The operating point then
* keeps the charge that the transient stored, and the pins carry no current
* at the frequencies of the loops. A pin that follows its plate with gain 1
* reads false lag near crossover.
epin_gn  PEGN   0 AGB  0 1
vpin_gn  PEGN   PGN   dc 0
lpin_gn  AGN   PGN   1e9
epin_gp  PEGP   0 AGX  0 1
vpin_gp  PEGP   PGP   dc 0
lpin_gp  AGP   PGP   1e9
epin_fn3 PEFN3  0 ASN3 0 1
vpin_fn3 PEFN3  PFN3  dc 0
lpin_fn3 AFN3  PFN3  1e9
epin_fn4 PEFN4  0 ASN4 0 1
vpin_fn4 PEFN4  PFN4  dc 0
lpin_fn4 AFN4  PFN4  1e9
epin_fp3 PEFP3  0 ASP3 0 1
vpin_fp3 PEFP3  PFP3  dc 0
lpin_fp3 AFP3  PFP3  1e9
epin_fp4 PEFP4  0 ASP4 0 1
vpin_fp4 PEFP4  PFP4  dc 0
lpin_fp4 AFP4  PFP4  1e9
epin_fs  PEFS   0 xainloop.sps 0 1
vpin_fs  PEFS   PFS   dc 0
lpin_fs  xainloop.fs PFS 1e9

.control
set wr_singlescale
set wr_vecnames
* 4 ns steps: with 5 ns the run at ss_cold with 100 pF of sensor stopped
* with 'timestep too small' at node sen during the reset, where no node moves
tran 4n 10.5u 0 4n uic
set tranplot = $curplot
let supply = v(vdd)[length(v(vdd)) - 1]

* Floating nodes, bias lines and node voltages of the follower
let s_gn  = v(xdut.gn)
let s_gp  = v(xdut.gp)
let s_fn3 = v(xdut.xnhalf.fn3)
let s_fn4 = v(xdut.xnhalf.fn4)
let s_fp3 = v(xdut.xphalf.fp3)
let s_fp4 = v(xdut.xphalf.fp4)
let s_fs  = v(xdut.xinloop.fs)
let p_gn  = v(xdut.gb)
let p_gp  = v(xdut.gx)
let p_fn3 = v(xdut.xnhalf.sp3)
let p_fn4 = v(xdut.xnhalf.sp4)
let p_fp3 = v(xdut.xphalf.sp3)
let p_fp4 = v(xdut.xphalf.sp4)
let p_fs  = v(xdut.xinloop.sps)

* Pinned nodes and the operating point of every loop, for the pin check
let n_gn   = v(xdut.gn)
let n_gp   = v(xdut.gp)
let n_fn3  = v(xdut.xnhalf.fn3)
let n_fn4  = v(xdut.xnhalf.fn4)
let n_fp3  = v(xdut.xphalf.fp3)
let n_fp4  = v(xdut.xphalf.fp4)
let n_fs   = v(xdut.xinloop.fs)
let n_dn1  = v(xdut.xnhalf.dn1)
let n_dn2  = v(xdut.xnhalf.dn2)
let n_dp1  = v(xdut.xphalf.dp1)
let n_dp2  = v(xdut.xphalf.dp2)
let n_an3  = v(xdut.xnhalf.an3)
let n_an4  = v(xdut.xnhalf.an4)
let n_ap3  = v(xdut.xphalf.ap3)
let n_ap4  = v(xdut.xphalf.ap4)
let n_sa   = v(xdut.sreg)
let n_sink = v(xdut.xinloop.sink)
let n_in   = v(in)
let n_out  = v(out)
let n_gx   = v(xdut.gx)
let n_gc   = v(xdut.xinloop.gc)
let n_gb   = v(xdut.gb)
let n_bq   = v(xdut.xinloop.bq)
foreach case zero plus minus
  strcmp other $case zero
  if $other = 0
    set at = 6.4u
  end
  strcmp other $case plus
  if $other = 0
    set at = 8.4u
  end
  strcmp other $case minus
  if $other = 0
    set at = 10.4u
  end
  foreach node gn gp fn3 fn4 fp3 fp4 fs
    meas tran s_{$node}_{$case} find s_{$node} at=$at
    meas tran p_{$node}_{$case} find p_{$node} at=$at
  end
  foreach line vbn vbnc vbp vbpc vb vdtn vdtp vnq vpq eni enib rstf rstfb rsts rstsb
    meas tran b_{$line}_{$case} find v(xdut.{$line}) at=$at
  end
  foreach node gn gp fn3 fn4 fp3 fp4 fs dn1 dn2 dp1 dp2 an3 an4 ap3 ap4 sa sink in out gx gc gb bq
    meas tran t_{$node}_{$case} find n_{$node} at=$at
    let value = t_{$node}_{$case}
    echo "tran $case $node $&value" >> stability_nodes.txt
  end
end

* Follower off, copy powered
alter vdd dc = 0
alter @vens[pwl] = [ 0 0 1 0 ]
alter va_vdd dc = $&supply
foreach case zero plus minus
  strcmp other $case zero
  if $other = 0
    alter ia_sen dc = 0
  end
  strcmp other $case plus
  if $other = 0
    alter ia_sen dc = 50u
  end
  strcmp other $case minus
  if $other = 0
    alter ia_sen dc = -50u
  end
  foreach line vbn vbnc vbp vbpc vb vdtn vdtp vnq vpq eni enib rstf rstfb rsts rstsb
    let value = {$tranplot}.b_{$line}_{$case}
    alter va_{$line} dc = $&value
  end
  foreach node gn gp fn3 fn4 fp3 fp4 fs
    let value = {$tranplot}.p_{$node}_{$case} - {$tranplot}.s_{$node}_{$case}
    alter @epin_{$node}[gain] = 1
    alter vpin_{$node} dc = $&value
  end
  alter ib_gx acmag = 1
  ac lin 1 1meg 1meg
  set acplot = $curplot
  alter ib_gx acmag = 0
  let k_gn  = real(v(agn)/ v(agb))
  let k_gp  = real(v(agp)/ v(agx))
  let k_fn3 = real(v(afn3)/ v(asn3))
  let k_fn4 = real(v(afn4)/ v(asn4))
  let k_fp3 = real(v(afp3)/ v(asp3))
  let k_fp4 = real(v(afp4)/ v(asp4))
  let k_fs  = real(v(xainloop.fs)/ v(xainloop.sps))
  foreach node gn gp fn3 fn4 fp3 fp4 fs
    let ratio = {$acplot}.k_{$node}
    let value = ratio * {$tranplot}.p_{$node}_{$case} - {$tranplot}.s_{$node}_{$case}
    alter @epin_{$node}[gain] = $&ratio
    alter vpin_{$node} dc = $&value
    echo "ratio $case $node $&ratio $&value" >> stability_ratios.txt
  end
  op
  let o_gn   = v(agn)
  let o_gp   = v(agp)
  let o_fn3  = v(afn3)
  let o_fn4  = v(afn4)
  let o_fp3  = v(afp3)
  let o_fp4  = v(afp4)
  let o_fs   = v(xainloop.fs)
  let o_dn1  = v(adn1)
  let o_dn2  = v(adn2)
  let o_dp1  = v(adp1)
  let o_dp2  = v(adp2)
  let o_an3  = v(aan3)
  let o_an4  = v(aan4)
  let o_ap3  = v(aap3)
  let o_ap4  = v(aap4)
  let o_sa   = v(asai)
  let o_sink = v(xainloop.sink)
  let o_in   = v(ain)
  let o_out  = v(aout)
  let o_gx   = v(agx)
  let o_gc   = v(xainloop.gc)
  let o_gb   = v(agb)
  let o_bq   = v(xainloop.bq)
  foreach node gn gp fn3 fn4 fp3 fp4 fs dn1 dn2 dp1 dp2 an3 an4 ap3 ap4 sa sink in out gx gc gb bq
    let value = o_{$node}
    echo "op $case $node $&value" >> stability_nodes.txt
  end
  foreach loop gx an3 an4 ap3 ap4 sa
    set probe = a{$loop}i
    strcmp other $loop gx
    if $other = 0
      set probe = ainc
    end
    alter vb_{$loop} acmag = 1
    ac dec 40 1k 1g
    wrdata stability_{$loop}_{$case}_v.txt v($probe) i(vb_{$loop})
    alter vb_{$loop} acmag = 0
    alter ib_{$loop} acmag = 1
    ac dec 40 1k 1g
    wrdata stability_{$loop}_{$case}_i.txt v($probe) i(vb_{$loop})
    alter ib_{$loop} acmag = 0
  end
end
.endc
.end
