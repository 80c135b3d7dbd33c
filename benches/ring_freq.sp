* Ring frequency on the soft rail

* Bias stand-ins have their own source, so i(vdd) is the rail and ring alone
Vdd vdd 0 {vdd}
Vbias vb 0 {vdd}

* M2 replica makes VGN from the control current
Ic vb vgn 3u
XM2A vgn vgn m2_1 0 sg13_lv_nmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM2B m2_1 vgn m2_2 0 sg13_lv_nmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM2C m2_2 vgn m2_3 0 sg13_lv_nmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM2D m2_3 vgn 0 0 sg13_lv_nmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* Reference diode makes VBP
Iref vbp 0 1u
XMRA vbp vbp mr_1 vb sg13_lv_pmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMRB mr_1 vbp mr_2 vb sg13_lv_pmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMRC mr_2 vbp mr_3 vb sg13_lv_pmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMRD mr_3 vbp vb vb sg13_lv_pmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* Soft rail and ring under test
Xrail vrail vgn vbp vdd 0 fdsm_softrail
Xring vrail vgn p n 0 fdsm_ring

* Level shifter input copy on P and N
XLP 0 p 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XLN 0 n 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Bench hold for the fixed-rail slopes, open (1 TOhm) during the soft-rail runs
Vhold vhold 0 0.8
Rhold vhold vrail 1e12

* Constant-current threshold of the timing gate (0.1 uA per square)
Ivt vtp 0 0.2125u
XMVT vtp vtp vb vb sg13_lv_pmos w=8.5u l=4u ng=1 ad=2.89p as=2.89p pd=17.68u ps=17.68u

* Wire loads
Cw1 vrail 0 10f
Cw2 vgn 0 5f
Cw3 vbp 0 5f
Cw4 p 0 3f
Cw5 n 0 3f

* Kick the ring out of its metastable point
.ic v(xring.r0)=0

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(p) v(vrail) v(xrail.xctl.vd) v(vtp) v(vb) i(vdd)
save v(xring.r1) v(xring.sp0) v(xring.sn0) v(xring.vbpr) v(xring.mu_1)
save @n.xring.xmtp0.nsg13_lv_pmos[vdss] @n.xring.xmtn0.nsg13_lv_nmos[vdss] @n.xring.xmua.nsg13_lv_nmos[vdss]

let inom = 3u
let fclk = 1meg
* Nine levels from 0.8 to 1.25 of nominal, with codes 0 and 63 (0.83, 1.16) among them
let nlev = 9
let levels = vector(nlev)
let levels[0] = 0.8
let levels[1] = 0.83
let levels[2] = 0.9
let levels[3] = 0.95
let levels[4] = 1.0
let levels[5] = 1.05
let levels[6] = 1.1
let levels[7] = 1.16
let levels[8] = 1.25
let fv = vector(nlev)
let vv = vector(nlev)
let vrail_nom = 0
let vd_nom = 0
let vtp_abs = 0
let supply_ua = 0
let window_start_us = 0
let settle_ppm = 0
let ring_headroom_mv = 0
let bias_headroom_mv = 0
let ring_code0_clk = 0
let ring_cal_clk = 0
let ring_code63_clk = 0
let vrail_code0 = 0
let vrail_cal = 0
let vrail_code63 = 0
let flo = 0
let fhi = 0
let fixv = 0
let ilo = 0.95*inom
let ihi = 1.05*inom
let vlo = 0
let rail_over_setpoint_mv = 0
let dlnf_dvrail_expected = 0
let dlnf_dvrail = 0
let ring_inl_pct = 0
let rail_droop_mv = 0
let dlnf_dlni = 0
let vhi = 0

* Sweep the control current on the soft rail
let k = 0
while k < nlev
  let icur = inom*levels[k]
  alter Ic dc = $&icur
  tran 5n 18u 0 10n
  meas tran ta when v(p)=0.35 rise=9
  meas tran tb when v(p)=0.35 rise=15
  meas tran vr avg v(vrail) from=ta to=tb
  let fv[k] = 6/(tb - ta)
  let vv[k] = vr
  let lk = levels[k]
  let fk = fv[k]/fclk
  echo "level $&lk f_clk $&fk vrail $&vr"
  if k = 4
    meas tran tc when v(p)=0.35 rise=12
    let settle_ppm = 1e6*abs((tc - ta)/(tb - tc) - 1)
    meas tran idd avg i(vdd) from=ta to=tb
    meas tran vdset avg v(xrail.xctl.vd) from=ta to=tb
    meas tran vtpc avg v(vtp) from=ta to=tb
    meas tran vsup avg v(vb) from=ta to=tb
    let window_start_us = 1e6*ta
    let vrail_nom = vr
    let vd_nom = vdset
    let vtp_abs = vsup - vtpc
    let supply_ua = -1e6*idd
    let ring_cal_clk = fv[k]/fclk
    let vrail_cal = vr
  end
  if k = 1
    let ring_code0_clk = fv[k]/fclk
    let vrail_code0 = vr
  end
  if k = 7
    let ring_code63_clk = fv[k]/fclk
    let vrail_code63 = vr
  end
  if k = 8
    meas tran swp find v(xring.sp0) when v(xring.r1)=0.35 rise=12
    meas tran dsp find @n.xring.xmtp0.nsg13_lv_pmos[vdss] when v(xring.r1)=0.35 rise=12
    meas tran swn find v(xring.sn0) when v(xring.r1)=0.35 fall=12
    meas tran dsn find @n.xring.xmtn0.nsg13_lv_nmos[vdss] when v(xring.r1)=0.35 fall=12
    meas tran vbpr avg v(xring.vbpr) from=ta to=tb
    meas tran dcp avg @n.xring.xmua.nsg13_lv_nmos[vdss] from=ta to=tb
    let head_p = swp - dsp
    let head_n = vr - swn - dsn
    let ring_headroom_mv = 1e3*min(head_p, head_n)
    meas tran vmu avg v(xring.mu_1) from=ta to=tb
    let bias_headroom_mv = 1e3*(vbpr - vmu - dcp)
  end
  let k = k + 1
end

* Fit the best line through f against the control current
let xs = levels
let xm = mean(xs)
let ym = mean(fv)
let slope = mean((xs - xm)*(fv - ym))/mean((xs - xm)*(xs - xm))
let dev = fv - (ym + slope*(xs - xm))
let span = fv[nlev - 1] - fv[0]
let ring_inl_pct = 100*vecmax(abs(dev))/span
let rail_droop_mv = 1e3*(vv[0] - vv[nlev - 1])
echo "fit done"

* Hold the rail and step the control current by 5 %
let fixv = vrail_nom
alter Vhold dc = $&fixv
alter @Rhold[resistance] = 1
alter Ic dc = $&ilo
tran 5n 18u 0 10n
meas tran ta when v(p)=0.35 rise=9
meas tran tb when v(p)=0.35 rise=15
let flo = 6/(tb - ta)
alter Ic dc = $&ihi
tran 5n 18u 0 10n
meas tran ta when v(p)=0.35 rise=9
meas tran tb when v(p)=0.35 rise=15
let fhi = 6/(tb - ta)
let dlnf_dlni = ln(fhi/flo)/ln(1.05/0.95)
echo "fixed rail current steps done"

* Hold the control current and step the rail by 20 mV
alter Ic dc = $&inom
let vlo = vrail_nom - 0.02
let vhi = vrail_nom + 0.02
alter Vhold dc = $&vlo
tran 5n 18u 0 10n
meas tran ta when v(p)=0.35 rise=9
meas tran tb when v(p)=0.35 rise=15
let flo = 6/(tb - ta)
alter Vhold dc = $&vhi
tran 5n 18u 0 10n
meas tran ta when v(p)=0.35 rise=9
meas tran tb when v(p)=0.35 rise=15
let fhi = 6/(tb - ta)
let dlnf_dvrail = ln(fhi/flo)/0.04
let dlnf_dvrail_expected = -1/(vrail_nom - vtp_abs)
let rail_over_setpoint_mv = 1e3*(vrail_nom - vd_nom - vtp_abs)
echo "fixed current rail steps done"

print ring_code0_clk ring_cal_clk ring_code63_clk vrail_code0 vrail_cal vrail_code63
print dlnf_dlni dlnf_dvrail dlnf_dvrail_expected rail_over_setpoint_mv vtp_abs
print ring_headroom_mv bias_headroom_mv rail_droop_mv ring_inl_pct
print supply_ua window_start_us settle_ppm
.endc
.end
