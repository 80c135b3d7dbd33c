* Soft-rail loop margin around the running ring

.include $ROOT/cells/fdsm_gm.spice
.include $ROOT/cells/fdsm_dac.spice
.include $ROOT/cells/fdsm_softrail.spice
.include $ROOT/cells/fdsm_ring.spice
.include $ROOT/cells/fdsm_ls.spice

* Supply, reference and mid-scale input
Vdd vdd 0 {vdd}
Iref iref 0 1u
Vin source 0 0.6
Rsource source vin 10k

* Calibrated code through kit buffers; the loop bench sets the bits after its trim search
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 bit5=1
Vb0 b0 0 {bit0*vdd}
Vb1 b1 0 {bit1*vdd}
Vb2 b2 0 {bit2*vdd}
Vb3 b3 0 {bit3*vdd}
Vb4 b4 0 {bit4*vdd}
Vb5 b5 0 {bit5*vdd}
Xbuf0 d0 b0 vdd 0 sg13g2_buf_1
Xbuf1 d1 b1 vdd 0 sg13g2_buf_1
Xbuf2 d2 b2 vdd 0 sg13g2_buf_1
Xbuf3 d3 b3 vdd 0 sg13g2_buf_1
Xbuf4 d4 b4 vdd 0 sg13g2_buf_1
Xbuf5 d5 b5 vdd 0 sg13g2_buf_1

* Transconductor and DAC make VGN and VBP
Xgm vin ix vgn vbp vdd 0 fdsm_gm
Xdac iref vbp ix d0 d1 d2 d3 d4 d5 vdd 0 fdsm_dac

* Soft rail, with the step injected at the pass gate X
Xrail vrail vgn vbp vdd 0 fdsm_softrail
Istep 0 xrail.x pwl(0 0 {tstep} 0 {tstep + 10n} {istep})

* Ring as the rail's load, through an ammeter
Vring vrail ring_rail 0
Xring ring_rail vgn p n 0 fdsm_ring

* Level shifter and the toggle flop's clock pin as the ring's load
Xls p n rck vdd 0 fdsm_ls
Xtoggle tq tqn rck tqn 0 vdd 0 sg13g2_dfrbp_1

* Supply level for the pass device's drop
Vbias vb 0 {vdd}

* Wire loads
Cw1 vrail 0 12f
Cw2 vgn 0 15f
Cw3 vbp 0 15f
Cw4 p 0 3f
Cw5 n 0 3f
Cw6 ix 0 8f
Cw7 vin 0 10f
Cw8 iref 0 10f
Cw9 rck 0 4f

* Step of 40 nA into X after 22 us of settling, 8 to 10 mV on the rail
* At ss_cold the rail is still 0.3 mV from its final level 18 us after the ring starts, so the
* step is made large enough to stand clear of that tail.
.param tstep=22u istep=40n

* Kick the ring out of its metastable point
.ic v(xring.r0)=0

.option klu method=gear reltol=1e-4

.control
set num_threads=1
save v(p) v(vrail) v(xrail.x) v(vb) i(Vdd) i(Vring)

* Run the ring, settle, then step the current into X
tran 5n 42u 0 10n
echo "transient done"

* Find every ring period from the rising edges of P
* The search stops one and a half periods before the end, so that no measure runs past the last edge.
let tstep = 22u
let tend = 42u
meas tran tfirst when v(p)=0.35 rise=2
meas tran tsecond when v(p)=0.35 rise=3
let period = tsecond - tfirst
let nmax = 400
let edge = vector(nmax)
let nedge = 0
let tlast = 0
let searching = 1
while searching > 0
  if tlast + 1.5*period > tend
    let searching = 0
  else
    let tnext = tlast + 0.3*period
    meas tran te when v(p)=0.35 rise=1 from=$&tnext
    let edge[nedge] = te
    let nedge = nedge + 1
    let tlast = te
    if nedge >= nmax
      let searching = 0
    end
  end
end
echo "ring edges found: $&nedge"
if nedge < 40
  echo "error: fewer than 40 ring periods, so the ring did not run"
  quit 1
end

* Average the rail over each period
let nper = nedge - 1
let tmid = vector(nper)
let vavg = vector(nper)
let k = 0
while k < nper
  let ta = edge[k]
  let tb = edge[k + 1]
  meas tran va avg v(vrail) from=$&ta to=$&tb
  let tmid[k] = 0.5*(ta + tb)
  let vavg[k] = va
  let k = k + 1
end
echo "period averages done"

* Operating figures over the 6 us before the step
let t0 = tstep - 6u
meas tran vrail_v avg v(vrail) from=$&t0 to=$&tstep
meas tran x_v avg v(xrail.x) from=$&t0 to=$&tstep
meas tran vb_v avg v(vb) from=$&t0 to=$&tstep
meas tran idd_a avg i(Vdd) from=$&t0 to=$&tstep
meas tran iring_a avg i(Vring) from=$&t0 to=$&tstep
meas tran tone when v(p)=0.35 rise=1 from=$&t0
meas tran tfive when v(p)=0.35 rise=5 from=$&t0
let ring_mhz = 4/(tfive - tone)/1e6
let pass_drop_v = $&vb_v - vrail_v
let ring_ua = 1e6*iring_a
let front_ua = -1e6*idd_a
echo "vrail_v = $&vrail_v"
echo "x_v = $&x_v"
echo "pass_drop_v = $&pass_drop_v"
echo "ring_mhz = $&ring_mhz"
echo "ring_draw_ua = $&ring_ua"
echo "front_supply_ua = $&front_ua"

* Baseline and final level from the period averages
let nbase = 0
let sbase = 0
let nfin = 0
let sfin = 0
let k = 0
while k < nper
  if tmid[k] > t0
    if tmid[k] < tstep
      let sbase = sbase + vavg[k]
      let nbase = nbase + 1
    end
  end
  if tmid[k] > tend - 6u
    let sfin = sfin + vavg[k]
    let nfin = nfin + 1
  end
  let k = k + 1
end
let base = sbase/nbase
let final = sfin/nfin
let step_v = final - base

* Scatter of the baseline and its drift between its two halves
let sdev = 0
let sfirst = 0
let nfirst = 0
let ssecond = 0
let nsecond = 0
let k = 0
while k < nper
  if tmid[k] > t0
    if tmid[k] < tstep
      let sdev = sdev + (vavg[k] - base)^2
      if tmid[k] < t0 + 3u
        let sfirst = sfirst + vavg[k]
        let nfirst = nfirst + 1
      else
        let ssecond = ssecond + vavg[k]
        let nsecond = nsecond + 1
      end
    end
  end
  let k = k + 1
end
let scatter = sqrt(sdev/nbase)
let drift = abs(sfirst/nfirst - ssecond/nsecond)
let step_mv = 1e3*step_v
let scatter_mv = 1e3*scatter
let drift_mv = 1e3*drift
echo "rail step $&step_mv mV, baseline scatter $&scatter_mv mV, drift $&drift_mv mV"

* Stop without a margin when the step is lost in the ripple or the rail was still moving
if abs(step_v) < 20*scatter
  echo "error: the rail step is not clear of the period-to-period scatter"
  quit 1
end
if drift > 0.05*abs(step_v)
  echo "error: the rail had not settled before the step"
  quit 1
end

* Normalised response after the step, with its peak, rise and settling
let ynorm = (vavg - base)/step_v
let peak = 0
let t10 = 0
let t90 = 0
let tsettle = tstep
let k = 1
while k < nper
  if tmid[k] > tstep
    if ynorm[k] > peak
      let peak = ynorm[k]
    end
    if t10 = 0
      if ynorm[k] >= 0.1
        let t10 = tmid[k-1] + (0.1 - ynorm[k-1])*(tmid[k] - tmid[k-1])/(ynorm[k] - ynorm[k-1])
      end
    end
    if t90 = 0
      if ynorm[k] >= 0.9
        let t90 = tmid[k-1] + (0.9 - ynorm[k-1])*(tmid[k] - tmid[k-1])/(ynorm[k] - ynorm[k-1])
      end
    end
    if abs(ynorm[k] - 1) > 0.05
      let tsettle = tmid[k]
    end
  end
  let k = k + 1
end
if t90 = 0
  echo "error: the rail average never reached 90% of its step"
  quit 1
end
if tsettle > tend - 6u
  echo "error: the rail average did not settle within 5% before the final window"
  quit 1
end
let rise_us = 1e6*(t90 - t10)
let settle_us = 1e6*(tsettle - tstep)
let overshoot_mv = 1e3*(peak - 1)*abs(step_v)
echo "rail_step_mv = $&step_mv"
echo "rail_rise_us = $&rise_us"
echo "rail_settle_us = $&settle_us"

* Second-order estimate from the running ring's step response: damping from the overshoot,
* then the phase margin of a two-pole loop with that damping. An overshoot within twice the
* baseline scatter is taken as none, and the figure is then the zeta = 1 bound of 76.3 degrees.
let mp = peak - 1
if mp > 2*scatter/abs(step_v)
  let lnmp = ln(mp)
  let zeta = -lnmp/sqrt(pi^2 + lnmp^2)
  let wn = (1 - 0.4167*zeta + 2.917*zeta^2)/(t90 - t10)
  let crossover_khz = wn*sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2)/(2*pi)/1e3
  echo "rail step overshoots: second-order estimate from the running ring"
else
  let overshoot_mv = 0
  let zeta = 1
  let crossover_khz = 0.35/(t90 - t10)/1e3
  echo "rail step does not overshoot: the margin is the zeta = 1 bound, the crossover a one-pole estimate"
end
let rail_phase_margin_deg = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
echo "rail_overshoot_mv = $&overshoot_mv"
echo "rail_zeta = $&zeta"
echo "rail_crossover_khz = $&crossover_khz"
echo "rail_phase_margin_deg = $&rail_phase_margin_deg"
.endc
.end
