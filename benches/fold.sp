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

.control
set num_threads=1
option method=gear reltol=1e-4 chgtol=1e-16

* measure code 0 over 10 ring periods after the rail and loops settle
* A relative tolerance of 1e-3 stops these decks with "timestep too small" at some corners.
tran 20n 20u
meas tran period0 trig v(rck) val=0.6 rise=1 td=8u targ v(rck) val=0.6 rise=11 td=8u
let code0_clk = 10 / period0 / 1e6
echo "code0_clk = $&code0_clk"

* measure code 63
alterparam bits=1
reset
tran 20n 20u
meas tran period63 trig v(rck) val=0.6 rise=1 td=8u targ v(rck) val=0.6 rise=11 td=8u
let code63_clk = 10 / period63 / 1e6
echo "code63_clk = $&code63_clk"
.endc
.end
