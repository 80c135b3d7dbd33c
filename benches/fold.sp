Fold: ring frequency at codes 0 and 63 with a mid-scale input

.include ../cells/fdsm_front.spice

* supply, reference and input source
Vdd vdd 0 {vdd}
Iref iref 0 1u
Vin source 0 0.6
Rsource source vin 10k

* code bits from the host's logic supply, all low for code 0
.param bits=0
Vd0 d0 0 {bits*vdd}
Vd1 d1 0 {bits*vdd}
Vd2 d2 0 {bits*vdd}
Vd3 d3 0 {bits*vdd}
Vd4 d4 0 {bits*vdd}
Vd5 d5 0 {bits*vdd}

Xfront vin iref d0 d1 d2 d3 d4 d5 rck vdd 0 fdsm_front

* RCK load: the toggle flop, held in reset
Xtoggle tq tqn rck tqn 0 vdd 0 sg13g2_dfrbp_1
Cw_rck rck 0 4f
Cw_vin vin 0 10f
Cw_iref iref 0 10f

* start the ring away from its balance point
.ic v(xfront.xring.r0)=0

.control
set num_threads=1
* Loose Newton tolerances with trtol=2 against reltol=1e-4 and the default trtol, at ss_cold: the ring
* period was 0.854636 against 0.854191 us at code 0 (0.052%) and 0.624640 against 0.624367 us at code 63
* (0.044%). chgtol=1e-15 took a third fewer timepoints, and stopped the deck at IREF at ff, -40 C for
* one mismatch sample.
* The default abstol of 1 pA stops the deck at ss_cold with "timestep too small" at IREF.
* A leak of 1 pA/V from every node (rshunt) lets the operating point converge with R0 held low. Without
* it, gmin and source stepping failed at code 63 at ff, -40 C for one mismatch sample, and the transient
* operating point that ngspice fell back to left the front end still settling in the window.
option klu method=gear reltol=1e-3 trtol=2 abstol=1e-11 vntol=1e-5 chgtol=1e-16 rshunt=1e12
save v(rck) v(vdd)

* Measure code 0 over two single ring periods once the rail and loops have settled.
* A figure is printed only when the periods agree within 0.1%, so an unsettled ring fails the row.
* The transient leaves room for periods up to 1.05 us (0.95 clock).
tran 20n 5.7u
let half = mean(v(vdd))/2
meas tran first0 trig v(rck) val=$&half rise=1 td=2.5u targ v(rck) val=$&half rise=2 td=2.5u
meas tran second0 trig v(rck) val=$&half rise=2 td=2.5u targ v(rck) val=$&half rise=3 td=2.5u
let drift0 = abs(first0/second0 - 1)
echo "drift_code0 = $&drift0"
if drift0 < 1e-3
  let code0_clk = 2 / (first0 + second0) / 1e6
  echo "code0_clk = $&code0_clk"
else
  echo "error: the ring at code 0 has not settled (periods differ by $&drift0)"
end

* Measure code 63, which settles more slowly at ff_hot, with room for periods up to 0.75 us (1.33 clocks)
alterparam bits=1
reset
* Set the options again, because reset drops them and the code 63 run then took the header's
* reltol of 1e-4 without KLU, at nearly three times the CPU time of the code 0 run.
option klu method=gear reltol=1e-3 trtol=2 abstol=1e-11 vntol=1e-5 chgtol=1e-16 rshunt=1e12
tran 20n 5.1u
let half = mean(v(vdd))/2
meas tran first63 trig v(rck) val=$&half rise=1 td=2.8u targ v(rck) val=$&half rise=2 td=2.8u
meas tran second63 trig v(rck) val=$&half rise=2 td=2.8u targ v(rck) val=$&half rise=3 td=2.8u
let drift63 = abs(first63/second63 - 1)
echo "drift_code63 = $&drift63"
if drift63 < 1e-3
  let code63_clk = 2 / (first63 + second63) / 1e6
  echo "code63_clk = $&code63_clk"
else
  echo "error: the ring at code 63 has not settled (periods differ by $&drift63)"
end
.endc
.end
