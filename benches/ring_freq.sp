Ring frequency on the soft rail and on a held rail

* Bias stand-ins have their own source, so the soft rail's draw stays apart
Vdd vdd 0 {vdd}
Vbias vb 0 {vdd}

* M2 stand-in, eight shared units in parallel, diode-connected
Ic vb vgn 2.9u
XM2A0 vgn vgn m2a_1 0 sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2A1 m2a_1 vgn m2a_2 0 sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2A2 m2a_2 vgn m2a_3 0 sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2A3 m2a_3 vgn 0 0 sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2B0 vgn vgn m2b_1 0 sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2B1 m2b_1 vgn m2b_2 0 sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2B2 m2b_2 vgn m2b_3 0 sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2B3 m2b_3 vgn 0 0 sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2C0 vgn vgn m2c_1 0 sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2C1 m2c_1 vgn m2c_2 0 sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2C2 m2c_2 vgn m2c_3 0 sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2C3 m2c_3 vgn 0 0 sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2D0 vgn vgn m2d_1 0 sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2D1 m2d_1 vgn m2d_2 0 sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2D2 m2d_2 vgn m2d_3 0 sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2D3 m2d_3 vgn 0 0 sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2E0 vgn vgn m2e_1 0 sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2E1 m2e_1 vgn m2e_2 0 sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2E2 m2e_2 vgn m2e_3 0 sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2E3 m2e_3 vgn 0 0 sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2F0 vgn vgn m2f_1 0 sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2F1 m2f_1 vgn m2f_2 0 sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2F2 m2f_2 vgn m2f_3 0 sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2F3 m2f_3 vgn 0 0 sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2G0 vgn vgn m2g_1 0 sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2G1 m2g_1 vgn m2g_2 0 sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2G2 m2g_2 vgn m2g_3 0 sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2G3 m2g_3 vgn 0 0 sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2H0 vgn vgn m2h_1 0 sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2H1 m2h_1 vgn m2h_2 0 sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2H2 m2h_2 vgn m2h_3 0 sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2H3 m2h_3 vgn 0 0 sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* Reference diode makes VBP
Iref vbp 0 1u
XMRA vbp vbp mr_1 vb sg13_lv_pmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMRB mr_1 vbp mr_2 vb sg13_lv_pmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMRC mr_2 vbp mr_3 vb sg13_lv_pmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMRD mr_3 vbp vb vb sg13_lv_pmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* Soft rail, and the ring behind an ammeter for its own draw
Xrail vrail vgn vbp vdd 0 fdsm_softrail
Vring vrail vring 0
Xring vring vgn p n 0 fdsm_ring

* Level shifter input load on P and N
XLP 0 p 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XLN 0 n 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Bench hold of the rail, open (1 TOhm) while the soft rail runs
Vhold vhold 0 0.8
Rhold vhold vrail 1e12

* Replica of the rail follower at its own current, n-well on its source, for V_SG
Irep vb vrep 0.5u
XMREP 0 0 vrep vrep sg13_lv_pmos w=8.5u l=4u ng=1 ad=2.89p as=2.89p pd=17.68u ps=17.68u

* Wire loads
Cw1 vrail 0 10f
Cw2 vgn 0 15f
Cw3 vbp 0 5f
Cw4 p 0 3f
Cw5 n 0 3f

* Kick the ring out of its balance point
.ic v(xring.r0)=0

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(p) v(vrail) v(vrep) i(vring) v(xrail.xctl.vd)
save v(xring.r1) v(xring.sn0) v(xring.sn0_1) v(xring.sp0) v(xring.sp0_1)
save v(xring.vbpr) v(xring.mua_1) v(xring.vbn) v(xring.mfp_1)
save @n.xring.xmsn0a.nsg13_lv_nmos[ids] @n.xring.xmsp0a.nsg13_lv_pmos[ids]
save @n.xring.xmsn0a.nsg13_lv_nmos[vdss] @n.xring.xmsp0a.nsg13_lv_pmos[vdss]
save @n.xring.xmdpa.nsg13_lv_pmos[ids] @n.xring.xmdna.nsg13_lv_nmos[ids]
save @n.xring.xmuaa.nsg13_lv_nmos[vdss] @n.xring.xmfpa.nsg13_lv_pmos[vdss]

* Declare the results first, because vectors made inside an analysis are lost with its plot
let inom = 2.9u
let fclk = 1meg
let vth_p = 0.3
let settle_tol = 1e-3
let worst_drift = 0
let icur = 0
let levels = vector(3)
let levels[0] = 0.8
let levels[1] = 1.0
let levels[2] = 1.25
let fv = vector(3)
let vv = vector(3)
let vrail_nom = 0
let vrep_nom = 0
let ring_copy_ratio = 0
let ring_feed_ratio = 0
let ring_starve_ratio_n = 0
let ring_starve_ratio_p = 0
let ring_draw_ua = 0
let ring_draw_per_i = 0
let rail_over_replica_mv = 0
let ring_headroom_n_mv = 0
let ring_headroom_p_mv = 0
let ring_headroom_mv = 0
let copy_headroom_mv = 0
let node_swing_pct = 0
let vfix = 0
let vup = 0
let ilo = 0.95*inom
let ihi = 1.05*inom
let flo = 0
let fhi = 0
let fup = 0
let ring_charge_fc = 0

* Each run measures two windows of three periods after 8 us, and a figure is printed only when
* the windows agree within 0.1%. The starve diodes' gates hold about 20 pF, so the ring's first
* cycles kick them and they settle with a time constant near 1.5 us.

* Run the soft rail at 0.8, 1.0 and 1.25 of the nominal control current
let k = 0
while k < 3
  let icur = inom*levels[k]
  alter Ic dc = $&icur
  tran 5n 14.5u 0 10n
  meas tran ta when v(p)=vth_p rise=1 td=8u
  meas tran tb when v(p)=vth_p rise=4 td=8u
  meas tran tc when v(p)=vth_p rise=7 td=8u
  let drift = abs((tc - tb)/(tb - ta) - 1)
  let worst_drift = max(worst_drift, drift)
  meas tran vr avg v(vrail) from=tb to=tc
  let fv[k] = 3/(tc - tb)
  let vv[k] = vr
  let lk = levels[k]
  let fk = fv[k]/fclk
  echo "soft rail at $&lk of 2.9 uA: $&fk clocks, rail $&vr V, windows differ by $&drift"

  * Measure copy ratios, draw and the replica at the nominal current
  if k = 1
    meas tran idp avg @n.xring.xmdpa.nsg13_lv_pmos[ids] from=tb to=tc
    meas tran idn avg @n.xring.xmdna.nsg13_lv_nmos[ids] from=tb to=tc
    meas tran isn find @n.xring.xmsn0a.nsg13_lv_nmos[ids] when v(xring.r1)=0.5*vr fall=1 td=8u
    meas tran isp find @n.xring.xmsp0a.nsg13_lv_pmos[ids] when v(xring.r1)=0.5*vr rise=1 td=8u
    meas tran iring avg i(vring) from=tb to=tc
    meas tran vrepm avg v(vrep) from=tb to=tc
    meas tran vdm avg v(xrail.xctl.vd) from=tb to=tc
    let vrail_nom = vr
    let vrep_nom = vrepm
    let ring_copy_ratio = abs(idp)/icur
    let ring_feed_ratio = abs(idn/idp)
    let ring_starve_ratio_n = abs(isn/idn)
    let ring_starve_ratio_p = abs(isp/idp)
    let ring_draw_ua = 1e6*iring
    let ring_draw_per_i = iring/abs(idp)
    let rail_over_replica_mv = 1e3*(vr - vrepm - vdm)
  end

  * Measure starver and copy headroom at the deepest droop
  if k = 2
    meas tran vsn find v(xring.sn0) when v(xring.r1)=0.5*vr fall=1 td=8u
    meas tran vsn1 find v(xring.sn0_1) when v(xring.r1)=0.5*vr fall=1 td=8u
    meas tran dsn find @n.xring.xmsn0a.nsg13_lv_nmos[vdss] when v(xring.r1)=0.5*vr fall=1 td=8u
    meas tran vsp find v(xring.sp0) when v(xring.r1)=0.5*vr rise=1 td=8u
    meas tran vsp1 find v(xring.sp0_1) when v(xring.r1)=0.5*vr rise=1 td=8u
    meas tran dsp find @n.xring.xmsp0a.nsg13_lv_pmos[vdss] when v(xring.r1)=0.5*vr rise=1 td=8u
    meas tran vbpr avg v(xring.vbpr) from=tb to=tc
    meas tran vmu avg v(xring.mua_1) from=tb to=tc
    meas tran dmu avg @n.xring.xmuaa.nsg13_lv_nmos[vdss] from=tb to=tc
    meas tran vbn avg v(xring.vbn) from=tb to=tc
    meas tran vfp avg v(xring.mfp_1) from=tb to=tc
    meas tran dfp avg @n.xring.xmfpa.nsg13_lv_pmos[vdss] from=tb to=tc
    meas tran r1lo min v(xring.r1) from=tb to=tc
    meas tran r1hi max v(xring.r1) from=tb to=tc
    let ring_headroom_n_mv = 1e3*(vsn - vsn1 - dsn)
    let ring_headroom_p_mv = 1e3*(vsp1 - vsp - dsp)
    let ring_headroom_mv = min(ring_headroom_n_mv, ring_headroom_p_mv)
    let copy_headroom_mv = 1e3*min(vbpr - vmu - dmu, vfp - vbn - dfp)
    let node_swing_pct = 100*(r1hi - r1lo)/vr
  end
  let k = k + 1
end

* Hold the rail at 0.42 V over the replica's V_SG, which keeps the setpoint's corner term out,
* and step the control current by 5% each way
let vfix = 0.42 + vrep_nom
alter Vhold dc = $&vfix
alter @Rhold[resistance] = 1
alter Ic dc = $&ilo
tran 5n 14.5u 0 10n
meas tran ta when v(p)=vth_p rise=1 td=8u
meas tran tb when v(p)=vth_p rise=4 td=8u
meas tran tc when v(p)=vth_p rise=7 td=8u
let worst_drift = max(worst_drift, abs((tc - tb)/(tb - ta) - 1))
let flo = 3/(tc - tb)
echo "held rail, low current done"
alter Ic dc = $&ihi
tran 5n 14.5u 0 10n
meas tran ta when v(p)=vth_p rise=1 td=8u
meas tran tb when v(p)=vth_p rise=4 td=8u
meas tran tc when v(p)=vth_p rise=7 td=8u
let worst_drift = max(worst_drift, abs((tc - tb)/(tb - ta) - 1))
let fhi = 3/(tc - tb)
meas tran idph avg @n.xring.xmdpa.nsg13_lv_pmos[ids] from=tb to=tc
let ring_charge_fc = 1e15*abs(idph)/(3*fhi)
echo "held rail, high current done"

* Raise the held rail by 40 mV at the nominal current
* The geometric mean of the two current steps stands for the nominal point.
let vup = vfix + 0.04
alter Ic dc = $&inom
alter Vhold dc = $&vup
tran 5n 14.5u 0 10n
meas tran ta when v(p)=vth_p rise=1 td=8u
meas tran tb when v(p)=vth_p rise=4 td=8u
meas tran tc when v(p)=vth_p rise=7 td=8u
let worst_drift = max(worst_drift, abs((tc - tb)/(tb - ta) - 1))
let fup = 3/(tc - tb)
echo "held rail, rail step done"

* Report, or say that a run did not settle
let f0 = sqrt(flo*fhi)
let dlnf_dlni = ln(fhi/flo)/ln(ihi/ilo)
let dlnf_dvrail = ln(fup/f0)/0.04
let ring_fixed_vd_clk = f0/fclk
let ring_low_clk = fv[0]/fclk
let ring_nom_clk = fv[1]/fclk
let ring_high_clk = fv[2]/fclk
let vrail_low = vv[0]
let vrail_high = vv[2]
let rail_droop_mv = 1e3*(vv[0] - vv[2])
if worst_drift > settle_tol
  echo "error: a run did not settle, windows differ by $&worst_drift"
else
  echo "ring_low_clk = $&ring_low_clk"
  echo "ring_nom_clk = $&ring_nom_clk"
  echo "ring_high_clk = $&ring_high_clk"
  echo "vrail_low_v = $&vrail_low"
  echo "vrail_nom_v = $&vrail_nom"
  echo "vrail_high_v = $&vrail_high"
  echo "rail_droop_mv = $&rail_droop_mv"
  echo "rail_over_replica_mv = $&rail_over_replica_mv"
  echo "ring_fixed_vd_clk = $&ring_fixed_vd_clk"
  echo "ring_charge_fc = $&ring_charge_fc"
  echo "dlnf_dlni = $&dlnf_dlni"
  echo "dlnf_dvrail = $&dlnf_dvrail"
  echo "ring_copy_ratio = $&ring_copy_ratio"
  echo "ring_feed_ratio = $&ring_feed_ratio"
  echo "ring_starve_ratio_n = $&ring_starve_ratio_n"
  echo "ring_starve_ratio_p = $&ring_starve_ratio_p"
  echo "ring_draw_ua = $&ring_draw_ua"
  echo "ring_draw_per_i = $&ring_draw_per_i"
  echo "ring_headroom_n_mv = $&ring_headroom_n_mv"
  echo "ring_headroom_p_mv = $&ring_headroom_p_mv"
  echo "ring_headroom_mv = $&ring_headroom_mv"
  echo "copy_headroom_mv = $&copy_headroom_mv"
  echo "node_swing_pct = $&node_swing_pct"
end
.endc
.end
