Terms: the front end's spread terms at a fixed code with the ring running
* Architecture, Budgets, item 1: the untrimmed spread splits into the copy ratio from M2 to the ring,
* the ring's charge per period at its current, V_D and the input's share of M2's current. This deck
* takes all four from one transient of the front end at code 32 and a 0.6 V input behind 10 kOhm, with
* the ring running, so that each corner's figure can be set beside tt's (make crossings, runs/crossings.toml).
.include ../cells/fdsm_front.spice

Vdd vdd 0 {vdd}
Iref iref 0 1u

* Mid-scale input behind the source resistance
Vin source 0 0.6
Rsource source vin 10k

* Code 32: bit 5 alone
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 {vdd}

Xfront vin iref d0 d1 d2 d3 d4 d5 rck vdd 0 fdsm_front

* Toggle flop as the counter's first load on RCK
Xtoggle tq tqn rck tqn 0 vdd 0 sg13g2_dfrbp_1
Cw_rck rck 0 4f
Cw_vin vin 0 10f
Cw_iref iref 0 10f

* Kick the ring out of its metastable point
.ic v(xfront.xring.r0)=0

* The currents are read by device name, so the deck runs on schematics only (runs/crossings.toml has no layout)
.control
set num_threads=1
option klu method=gear reltol=1e-3 trtol=2 abstol=1e-11 vntol=1e-5 chgtol=1e-16
save v(rck) v(vdd) v(vin) i(Vin) v(xfront.vrail) v(xfront.xrail.xctl.vd)
save @n.xfront.xgm.xs.xm2h.nsg13_lv_nmos[ids] @n.xfront.xring.xmuh.nsg13_lv_nmos[ids]
tran 20n 9.25u
let half = mean(v(vdd))/2
* Two windows of two periods after 4 us must agree, or the ring has not settled
meas tran first trig v(rck) val=$&half rise=1 td=4u targ v(rck) val=$&half rise=3 td=4u
meas tran second trig v(rck) val=$&half rise=3 td=4u targ v(rck) val=$&half rise=5 td=4u
meas tran ta when v(rck)=$&half rise=1 td=4u
meas tran tb when v(rck)=$&half rise=5 td=4u
let drift = abs(first/second - 1)
echo "drift = $&drift"
if drift < 1e-3
  * RCK follows the ring's output, as in the fold deck
  let ring_clk = 4 / (first + second) / 1e6
  meas tran im2 avg @n.xfront.xgm.xs.xm2h.nsg13_lv_nmos[ids] from=ta to=tb
  meas tran icopy avg @n.xfront.xring.xmuh.nsg13_lv_nmos[ids] from=ta to=tb
  meas tran iin avg i(Vin) from=ta to=tb
  meas tran vd avg v(xfront.xrail.xctl.vd) from=ta to=tb
  meas tran vrail avg v(xfront.vrail) from=ta to=tb
  let m2_ua = 1e6*im2
  let copy_ratio = icopy/im2
  * Charge per ring period at the copy's current, in pC
  let charge_pc = 1e12*icopy/(ring_clk*1e6)
  let input_share = -iin/im2
  echo "ring_clk = $&ring_clk"
  echo "m2_ua = $&m2_ua"
  echo "copy_ratio = $&copy_ratio"
  echo "charge_pc = $&charge_pc"
  echo "vd = $&vd"
  echo "vrail = $&vrail"
  echo "input_share = $&input_share"
else
  echo "error: the ring at code 32 has not settled (windows differ by $&drift)"
end
.endc
.end
