Startup: supply ramp to a settled ring

.include ../cells/fdsm_front.spice

* supply ramp of 10 us
Vdd vdd 0 pwl(0 0 10u {vdd})

* reference current from an NMOS sink, so that it has a real compliance during the ramp
Vbias bias 0 1.2
Ibias bias gref 1u
Xref_diode gref gref 0 0 sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xref_out iref gref 0 0 sg13_lv_nmos w=4u l=10u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* mid-scale input behind the source resistance
Vin source 0 0.6
Rsource source vin 10k

* reset code 32 from the engine's buffers, which follow the supply
Vd5 d5 0 pwl(0 0 10u {vdd})
Vd4 d4 0 0
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0

Xfront vin iref d0 d1 d2 d3 d4 d5 rck vdd 0 fdsm_front

* RCK load: the toggle flop, held in reset
Xtoggle tq tqn rck tqn 0 vdd 0 sg13g2_dfrbp_1
Cw_rck rck 0 4f

.control
set num_threads=1
option klu method=gear reltol=1e-4 chgtol=1e-16
save v(vdd) v(rck) v(xfront.vrail)
tran 20n 80u
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata startup.txt v(vdd) v(rck) v(xfront.vrail)
.endc
.end
