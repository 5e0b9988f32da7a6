* keiva_bias block testbench

* ----------------------------------------------------------------------------
* bias_tb.sp -- block testbench of the keiva_bias reference
* ----------------------------------------------------------------------------

* ============================================================================
* Corner
* ============================================================================
* Other corners replace these five lines (ss_cold: mos_ss, res_wcs, cap_wcs,
* -40 C, 1.08 V; ff_hot: mos_ff, res_bcs, cap_bcs, 85 C, 1.32 V). Mismatch
* runs use mos_tt_mismatch and add .option seed=N.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2

.include ../../build/xschem/keiva_bias.spice
.options method=gear reltol=1e-4 cshunt=1e-16 rshunt=1e12 vntol=1e-5

* ============================================================================
* Block woken at 2 us, put down at 8 us and woken again at 11 us
* ============================================================================
vsup   vdd    0  {vdd}
ven    en_in  0  pwl(0 0      2u 0      2.002u {vdd}  8u {vdd}  8.002u 0      11u 0      11.002u {vdd})
venb   enb_in 0  pwl(0 {vdd}  2u {vdd}  2.002u 0      8u 0      8.002u {vdd}  11u {vdd}  11.002u 0)
ren    en_in  eni  1k
renb   enb_in enib 1k
xdut   vdd 0 eni enib ibok vbn vbnc vbp vbpc vb vdtn vdtp vnq vpq keiva_bias

* loads
cvnq   vnq  0  5p
cvpq   vpq  0  5p
cvdtn  vdtn 0  1p
cvdtp  vdtp 0  1p

* ============================================================================
* Unit current sources, own supply
* ============================================================================
vtest  vddt 0  {vdd}

* NMOS unit under its cascode, drain at 0.6 V
xnuc   nd_fix vbnc nx_fix 0 sg13_lv_nmos w=2u l=0.5u ng=1
xnu    nx_fix vbn  0      0 sg13_lv_nmos w=2u l=2u   ng=1
vnfix  nd_fix 0 0.6

* PMOS unit under its cascode, drain at VDD - 0.6 V
xpu    px_fix vbp  vddt   vddt sg13_lv_pmos w=4u l=2u   ng=1
xpuc   pd_fix vbpc px_fix vddt sg13_lv_pmos w=4u l=0.5u ng=1
vpfix  pd_fix 0 {vdd-0.6}

* Same pair with its drain swept from 0.2 V to 0.9 V (for PMOS, below VDD)
xnsc   nd_sw vbnc nx_sw 0 sg13_lv_nmos w=2u l=0.5u ng=1
xns    nx_sw vbn  0     0 sg13_lv_nmos w=2u l=2u   ng=1
vnsw   nd_sw 0 pwl(0 0.2 4u 0.2 7.8u 0.9)
xps    px_sw vbp  vddt  vddt sg13_lv_pmos w=4u l=2u   ng=1
xpsc   pd_sw vbpc px_sw vddt sg13_lv_pmos w=4u l=0.5u ng=1
vpsw   pd_sw 0 pwl(0 {vdd-0.2} 4u {vdd-0.2} 7.8u {vdd-0.9})

* ============================================================================
* MP7 copy at 12 IB
* ============================================================================
xp12   p12   vbp  vddt vddt sg13_lv_pmos w=48u l=2u   ng=12
xp12c  in    vbpc p12  vddt sg13_lv_pmos w=48u l=0.5u ng=12
xmp7   gn    vb   in   vddt sg13_lv_pmos w=96u l=0.5u ng=8
vgn    gn    0    0.3

* ============================================================================
* Mirror saturation references at 55 uA
* ============================================================================
imn1   vddt  gref  55u
xmn1   gref  gref  0    0    sg13_lv_nmos w=80u  l=2u ng=8
imp1   pref  0     55u
xmp1   pref  pref  vddt vddt sg13_lv_pmos w=160u l=1u ng=16

* ============================================================================
* Second block on a 10 us supply ramp, enable tied to the supply
* ============================================================================
vramp  vdd2  0  pwl(0 0 10u {vdd})
xdut2  vdd2 0 vdd2 0 ibok2 vbn2 vbnc2 vbp2 vbpc2 vb2 vdtn2 vdtp2 vnq2 vpq2 keiva_bias
cvnq2  vnq2 0  5p
cvpq2  vpq2 0  5p

.control
set num_threads=1
save v(vdd) v(ibok) v(xdut.ok) v(vbn) v(vbnc) v(vbp) v(vbpc) v(vb) v(vdtn) v(vdtp) v(vnq) v(vpq)
+ v(in) v(ibok2) v(vdd2) v(nx_fix) v(px_fix) i(vsup) i(vnfix) i(vpfix) i(vnsw) i(vpsw) i(vgn)
+ @n.xdut.xmnl.nsg13_lv_nmos[ids] @n.xdut2.xmnl.nsg13_lv_nmos[ids]
+ @n.xdut.xmna.nsg13_lv_nmos[ids] @n.xdut.xmv2.nsg13_lv_pmos[ids]
+ @n.xmn1.nsg13_lv_nmos[vdss] @n.xmp1.nsg13_lv_pmos[vdss]
tran 2n 16u 0 10n

let ib  = @n.xdut.xmnl.nsg13_lv_nmos[ids]
let ib2 = @n.xdut2.xmnl.nsg13_lv_nmos[ids]
meas tran vsupply find v(vdd) at=7.9u
let half = vsupply/2

* ----------------------------------------------------------------------------
* Settled values
* ----------------------------------------------------------------------------
meas tran ib_ua      find ib at=7.9u
meas tran idd_on_ua  find i(vsup) at=7.9u
meas tran idd_pd_na  find i(vsup) at=1.9u
meas tran idd_pd2_na find i(vsup) at=10.9u
meas tran i1_ua      find @n.xdut.xmna.nsg13_lv_nmos[ids] at=7.9u
meas tran i2_ua      find @n.xdut.xmv2.nsg13_lv_pmos[ids] at=7.9u
let ib_ua = ib_ua*1e6
let i1_ua = i1_ua*1e6
let i2_ua = i2_ua*1e6
let idd_on_ua = -idd_on_ua*1e6
let idd_pd_na = -idd_pd_na*1e9
let idd_pd2_na = -idd_pd2_na*1e9
print ib_ua i1_ua i2_ua idd_on_ua idd_pd_na idd_pd2_na

* power-down levels, before the first wake-up and after the first put-down
foreach node ibok vbn vbnc vbp vbpc vb vdtn vdtp vnq vpq
  meas tran off_$node  find v($node) at=1.9u
  meas tran off2_$node find v($node) at=10.9u
end

foreach node vbn vbnc vbp vbpc vb vdtn vdtp vnq vpq in
  meas tran v_$node find v($node) at=7.9u
end
meas tran vdsat_mn1 find @n.xmn1.nsg13_lv_nmos[vdss] at=7.9u
meas tran vdsat_mp1 find @n.xmp1.nsg13_lv_pmos[vdss] at=7.9u
let vdd_minus_vdtp = vsupply - v_vdtp
print vdd_minus_vdtp

* unit currents at the fixed drains
meas tran i_nunit find i(vnfix) at=7.9u
meas tran i_punit find i(vpfix) at=7.9u
meas tran i_mp7   find i(vgn)   at=7.9u
let i_nunit_ua = -i_nunit*1e6
let i_punit_ua = i_punit*1e6
let i_mp7_ua = i_mp7*1e6
let nunit_err_pct = 100*(i_nunit_ua/ib_ua - 1)
let punit_err_pct = 100*(i_punit_ua/ib_ua - 1)
print i_nunit_ua i_punit_ua nunit_err_pct punit_err_pct i_mp7_ua

* unit drain levels set by the cascode biases
meas tran nunit_drain find v(nx_fix) at=7.9u
meas tran px_level find v(px_fix) at=7.9u
let punit_drain = vsupply - px_level
print punit_drain

* cascoded units against drain voltage
foreach vd 0.2 0.25 0.3 0.4 0.5 0.6 0.7 0.8 0.9
  let tv = 4u + 3.8u*($vd - 0.2)/0.7
  meas tran in_$vd find i(vnsw) at=tv
  meas tran ip_$vd find i(vpsw) at=tv
  let in_ua_$vd = -in_$vd*1e6
  let ip_ua_$vd = ip_$vd*1e6
  print in_ua_$vd ip_ua_$vd
end

* ----------------------------------------------------------------------------
* Wake-up from the enable edges
* ----------------------------------------------------------------------------
let ib95 = 0.95*ib_ua*1e-6
meas tran t_ib95   when ib=ib95 rise=1
meas tran t_ibok   when v(ibok)=half rise=1
meas tran t_ibok2  when v(ibok)=half rise=2
meas tran t_ibokf  when v(ibok)=half fall=1
meas tran t_ok     when v(xdut.ok)=half rise=1
meas tran ib_at_ok find ib when v(xdut.ok)=half rise=1
meas tran ib_peak  max ib from=2u to=7.9u
meas tran ib_peak2 max ib from=11u to=16u
let t_ib95_us = (t_ib95 - 2.001u)*1e6
let t_ibok_us = (t_ibok - 2.001u)*1e6
let t_ibok2_us = (t_ibok2 - 11.001u)*1e6
let t_ibok_fall_ns = (t_ibokf - 8.001u)*1e9
let t_ok_us = (t_ok - 2.001u)*1e6
let ib_at_ok_pct = 100*ib_at_ok/(ib_ua*1e-6)
let ib_overshoot = ib_peak/(ib_ua*1e-6)
let ib_overshoot2 = ib_peak2/(ib_ua*1e-6)
print t_ib95_us t_ok_us ib_at_ok_pct t_ibok_us t_ibok2_us t_ibok_fall_ns ib_overshoot ib_overshoot2

* Every crossing of IBOK at 10 %, 50 % and 90 % of VDD is counted over the
* whole run. One clean pulse per wake-up gives exactly three at each level.
let sentinel = -1
foreach level 0.1 0.5 0.9
  let edges_$level = 0
  let threshold = $level*vsupply
  foreach k 1 2 3 4 5 6
    let t_cross = sentinel
    meas tran t_cross when v(ibok)=threshold cross=$k
    if t_cross > 0
      let edges_$level = $k
    end
  end
  print edges_$level
end

* The comparator node ok must cross VDD/2 once per wake-up and once per put-down
let ok_edges = 0
foreach k 1 2 3 4 5 6 7 8
  let t_cross = sentinel
  meas tran t_cross when v(xdut.ok)=half cross=$k
  if t_cross > 0
    let ok_edges = $k
  end
end
print ok_edges

* IB and every output at each IBOK edge against its settled value. The limit
* is 2 % of the level from its own rail, or 3 mV if that is larger.
meas tran ib_at_ibok  find ib when v(ibok)=half rise=1
meas tran ib_at_ibok2 find ib when v(ibok)=half rise=2
let ib_err_pct  = 100*abs(ib_at_ibok/(ib_ua*1e-6) - 1)
let ib_err2_pct = 100*abs(ib_at_ibok2/(ib_ua*1e-6) - 1)
print ib_err_pct ib_err2_pct
let worst_ratio = 0
foreach node vbn vbnc vb vdtn vnq vbp vbpc vdtp vpq
  meas tran at1_$node find v($node) when v(ibok)=half rise=1
  meas tran at2_$node find v($node) when v(ibok)=half rise=2
  let level = v_$node
  foreach pnode vbp vbpc vdtp vpq
    if $node eq $pnode
      let level = vsupply - v_$node
    end
  end
  let limit_mv_$node = 1e3*(0.02*level + 3m + abs(0.02*level - 3m))/2
  let err1_mv_$node = 1e3*abs(at1_$node - v_$node)
  let err2_mv_$node = 1e3*abs(at2_$node - v_$node)
  print limit_mv_$node err1_mv_$node err2_mv_$node
  let ratio = (err1_mv_$node + err2_mv_$node + abs(err1_mv_$node - err2_mv_$node))/(2*limit_mv_$node)
  let worst_ratio = (worst_ratio + ratio + abs(worst_ratio - ratio))/2
end
print worst_ratio

* VNQ and VPQ within 5 mV of final, timed from IBOK (negative is earlier)
let vnq_err = abs(v(vnq) - v_vnq)
let vpq_err = abs(v(vpq) - v_vpq)
meas tran t_vnq when vnq_err=5m cross=1
meas tran t_vpq when vpq_err=5m cross=1
let vnq_settle_us = (t_vnq - t_ibok)*1e6
let vpq_settle_us = (t_vpq - t_ibok)*1e6
print vnq_settle_us vpq_settle_us

* ----------------------------------------------------------------------------
* Start-up on the supply ramp
* ----------------------------------------------------------------------------
meas tran ib2_final find ib2 at=15.9u
let ib2_95 = 0.95*ib2_final
meas tran t2_ib95 when ib2=ib2_95 rise=1
meas tran t2_ibok when v(ibok2)=half rise=1
* A level reached before the ramp ends counts as zero delay
let ramp_ib95_us = (t2_ib95 - 10u)*1e6
let ramp_ibok_us = (t2_ibok - 10u)*1e6
let ramp_ib95_us = abs(ramp_ib95_us*(ramp_ib95_us gt 0))
let ramp_ibok_us = abs(ramp_ibok_us*(ramp_ibok_us gt 0))
let ramp_vdd_at_ib95 = vsupply*t2_ib95/10u
let ramp_vdd_at_ibok = vsupply*t2_ibok/10u
let ramp_edges = 0
foreach k 1 2 3
  let t_cross = sentinel
  meas tran t_cross when v(ibok2)=half cross=$k
  if t_cross > 0
    let ramp_edges = $k
  end
end
print ramp_ib95_us ramp_ibok_us ramp_vdd_at_ib95 ramp_vdd_at_ibok ramp_edges
.endc

.end
