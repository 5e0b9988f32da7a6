* model.sp -- block runs of the follower for the Python model
* ----------------------------------------------------------------------------

.include harness.inc
.include load.inc

vens    ENS   0 pwl(0 0 0.2u 0 0.202u {vdd}) td=2u
vtens   TENS  0 0
vtsgns  TSGNS 0 0

* Wakes with +10 uA, then held at 0, -10 and -50 uA, a ramp of 5 uA/us to
* +50 uA for the DC transfer, and +50 uA held
isen    0 SEN pwl(0 10u 6.5u 10u 7u 0 9.5u 0 10u -10u 12.5u -10u 13.5u -50u 15.5u -50u
+                 35.5u 50u 37.5u 50u)

* ----------------------------------------------------------------------------
* Pinned small-signal copy, as in the stability bench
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

ra_sen   ASEN  0 10meg noisy=0
ca_sen   ASEN  0 {csen}
ia_sen   0     ASEN dc 0 ac 0
va_in    ASEN  AIN  0
va_out   AOUT  ALOAD 0
ra_load  ALOAD AMID 5k noisy=0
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
save v(vdd) v(in) v(out) v(en) v(rdy) v(xdut.gx) v(xdut.gb) v(xdut.rstf) v(xdut.rsts) i(vin_pin) i(vout_pin)
+    v(xdut.gn) v(xdut.gp) v(xdut.xnhalf.fn3) v(xdut.xnhalf.fn4) v(xdut.xphalf.fp3) v(xdut.xphalf.fp4)
+    v(xdut.xinloop.fs) v(xdut.xnhalf.sp3) v(xdut.xnhalf.sp4) v(xdut.xphalf.sp3) v(xdut.xphalf.sp4)
+    v(xdut.xinloop.sps) v(xdut.xnhalf.dn1) v(xdut.xphalf.dp1) v(xdut.xnhalf.an3) v(xdut.xphalf.ap3)
+    v(xdut.vbn) v(xdut.vbnc) v(xdut.vbp) v(xdut.vbpc) v(xdut.vb) v(xdut.vdtn) v(xdut.vdtp) v(xdut.vnq)
+    v(xdut.vpq) v(xdut.eni) v(xdut.enib) v(xdut.rstfb) v(xdut.rstsb)
+    @n.xdut.xnhalf.xcas.xm5.nsg13_lv_nmos[ids] @n.xdut.xnhalf.xcas.xm6.nsg13_lv_nmos[ids]
+    @n.xdut.xphalf.xcas.xm5.nsg13_lv_pmos[ids] @n.xdut.xphalf.xcas.xm6.nsg13_lv_pmos[ids]
tran 5n 37.5u 0 5n uic
set tranplot = $curplot
save all
let supply = v(vdd)[length(v(vdd)) - 1]

* Half currents, read in the cascodes because extraction renumbers the core
let iin  = i(vin_pin)
let iout = -i(vout_pin)
let in1  = abs(@n.xdut.xnhalf.xcas.xm5.nsg13_lv_nmos[ids])
let in2  = abs(@n.xdut.xnhalf.xcas.xm6.nsg13_lv_nmos[ids])
let ip1  = abs(@n.xdut.xphalf.xcas.xm5.nsg13_lv_pmos[ids])
let ip2  = abs(@n.xdut.xphalf.xcas.xm6.nsg13_lv_pmos[ids])
let vgx  = v(xdut.gx)
let vin  = v(in)
let en   = v(en)
let rstf = v(xdut.rstf)
let rsts = v(xdut.rsts)
let rdy  = v(rdy)
wrdata model_tran.txt iin iout in1 in2 ip1 ip2 vgx vin en rstf rsts rdy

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
let n_gx  = v(xdut.gx)
let n_in  = v(in)
let n_out = v(out)
let n_dn1 = v(xdut.xnhalf.dn1)
let n_dp1 = v(xdut.xphalf.dp1)
let n_an3 = v(xdut.xnhalf.an3)
let n_ap3 = v(xdut.xphalf.ap3)
let n_gn  = v(xdut.gn)
let n_gp  = v(xdut.gp)
let n_gb  = v(xdut.gb)

* Snapshot of each held level
foreach case zero plus10 minus10 plus50 minus50
  strcmp other $case zero
  if $other = 0
    set at = 9.4u
  end
  strcmp other $case plus10
  if $other = 0
    set at = 6.4u
  end
  strcmp other $case minus10
  if $other = 0
    set at = 12.4u
  end
  strcmp other $case plus50
  if $other = 0
    set at = 37.4u
  end
  strcmp other $case minus50
  if $other = 0
    set at = 15.4u
  end
  foreach node gn gp fn3 fn4 fp3 fp4 fs
    meas tran s_{$node}_{$case} find s_{$node} at=$at
    meas tran p_{$node}_{$case} find p_{$node} at=$at
  end
  foreach line vbn vbnc vbp vbpc vb vdtn vdtp vnq vpq eni enib rstf rstfb rsts rstsb
    meas tran b_{$line}_{$case} find v(xdut.{$line}) at=$at
  end
  foreach node gx in out dn1 dp1 an3 ap3 gn gp gb
    meas tran t_{$node}_{$case} find n_{$node} at=$at
    let value = t_{$node}_{$case}
    echo "tran $case $node $&value" >> model_nodes.txt
  end
end

* Follower off, copy powered
alter vdd dc = 0
alter @vens[pwl] = [ 0 0 1 0 ]

* The sensor source starts at +10 uA, which the operating point would push
* into the unpowered follower; at ss_cold the copy then found no solution
alter @isen[pwl] = [ 0 0 1 0 ]
alter va_vdd dc = $&supply
foreach case zero plus10 minus10 plus50 minus50
  strcmp other $case zero
  if $other = 0
    set level = 0
  end
  strcmp other $case plus10
  if $other = 0
    set level = 10u
  end
  strcmp other $case minus10
  if $other = 0
    set level = -10u
  end
  strcmp other $case plus50
  if $other = 0
    set level = 50u
  end
  strcmp other $case minus50
  if $other = 0
    set level = -50u
  end
  alter ia_sen dc = $level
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
  end
  op
  foreach node gx in out dn1 dp1 an3 ap3 gn gp gb
    let value = v(a{$node})
    echo "op $case $node $&value" >> model_nodes.txt
  end

  * Input loop by Tian's injections
  alter vb_gx acmag = 1
  ac dec 20 1k 1g
  wrdata model_loop_{$case}_v.txt v(ainc) i(vb_gx)
  alter vb_gx acmag = 0
  alter ib_gx acmag = 1
  ac dec 20 1k 1g
  wrdata model_loop_{$case}_i.txt v(ainc) i(vb_gx)
  alter ib_gx acmag = 0

  * Cascode and sink loops at the wake-up level, for the settling after release
  strcmp other $case plus10
  if $other = 0
    foreach loop an3 an4 ap3 ap4 sa
      alter vb_{$loop} acmag = 1
      ac dec 20 1k 1g
      wrdata model_wake_{$loop}_v.txt v(a{$loop}i) i(vb_{$loop})
      alter vb_{$loop} acmag = 0
      alter ib_{$loop} acmag = 1
      ac dec 20 1k 1g
      wrdata model_wake_{$loop}_i.txt v(a{$loop}i) i(vb_{$loop})
      alter ib_{$loop} acmag = 0
    end
  end

  * Input-referred noise of the copy, bias lines held by sources
  strcmp other $case zero
  if $other = 0
    alter ia_sen acmag = 1
    noise v(aload) ia_sen dec 10 10 10meg 1
    alter ia_sen acmag = 0
    print all > model_noise_core_devices.txt
    setplot previous
    let inoise = inoise_spectrum
    let onoise = onoise_spectrum
    wrdata model_noise_core.txt inoise onoise

    * Output current for 1 V on each bias line
    foreach line vbn vbnc vbp vbpc vb vdtn vdtp vnq vpq
      alter va_{$line} acmag = 1
      ac dec 10 10 10meg
      let itransfer = i(va_out)
      wrdata model_line_{$line}.txt itransfer
      alter va_{$line} acmag = 0
    end

    * Bias lines for the lone bias generator of benches/model_bias.sp
    foreach line vbn vbnc vbp vbpc vb vdtn vdtp vnq vpq
      let value = {$tranplot}.b_{$line}_zero
      echo "line $line $&value" >> model_lines.txt
    end
  end
end
.endc
.end
