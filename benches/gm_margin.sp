* Transconductor M2 saturation margin
.include $ROOT/cells/fdsm_dac.spice

.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0

* Supplies
Vddg vddg 0 {vdd}
Vddd vddd 0 {vdd}

* Reference current drawn out of IREF
Iref iref 0 1u

* Input behind the 10 kOhm source
Vin vsrc 0 0.6
Rsrc vsrc vin 10k

* Code bits, driven at the rails
Vb0 d0 0 {vdd*c0}
Vb1 d1 0 {vdd*c1}
Vb2 d2 0 {vdd*c2}
Vb3 d3 0 {vdd*c3}
Vb4 d4 0 {vdd*c4}
Vb5 d5 0 {vdd*c5}

* Block under test, biased and loaded by the DAC's schematic
Xgm vin ix vgn vbp vddg 0 fdsm_gm
Xdac iref vbp ix d0 d1 d2 d3 d4 d5 vddd 0 fdsm_dac

* Replica of M2 for its saturation voltage
XRA rd rg r1 0 sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XRB r1 rg r2 0 sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XRC r2 rg r3 0 sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XRD r3 rg r4 0 sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XRE r4 rg r5 0 sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XRF r5 rg r6 0 sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XRG r6 rg r7 0 sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XRH r7 rg 0 0 sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
Vrd rd 0 0.6
Vrg rg 0 0.5

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(ix) v(vgn) i(Vrd)

* Find VX and VGN at inputs 0.3 and 0.9 V, codes 0 and 63
dc Vin 0.3 0.9 0.6
let vx0 = v(ix)
let vgn0 = v(vgn)
echo "code 0 done"
alterparam c0=1
alterparam c1=1
alterparam c2=1
alterparam c3=1
alterparam c4=1
alterparam c5=1
reset
dc Vin 0.3 0.9 0.6
let vx63 = v(ix)
let vgn63 = v(vgn)
echo "code 63 done"

* Take the saturation voltage where the replica reaches 98% of its current at a 0.6 V drain
let vx_c0_v03 = dc1.vx0[0]
let vx_c0_v09 = dc1.vx0[1]
let vx_c63_v03 = vx63[0]
let vx_c63_v09 = vx63[1]
let vgn_c0_v03 = dc1.vgn0[0]
let vgn_c0_v09 = dc1.vgn0[1]
let vgn_c63_v03 = vgn63[0]
let vgn_c63_v09 = vgn63[1]

alter Vrg dc = vgn_c0_v03
dc Vrd 0.02 0.6 0.002
let irep = -i(Vrd)
meas dc vdsat_c0_v03 when irep=0.98*irep[length(irep)-1]

alter Vrg dc = dc2.vgn_c0_v09
dc Vrd 0.02 0.6 0.002
let irep = -i(Vrd)
meas dc vdsat_c0_v09 when irep=0.98*irep[length(irep)-1]

alter Vrg dc = dc2.vgn_c63_v03
dc Vrd 0.02 0.6 0.002
let irep = -i(Vrd)
meas dc vdsat_c63_v03 when irep=0.98*irep[length(irep)-1]

alter Vrg dc = dc2.vgn_c63_v09
dc Vrd 0.02 0.6 0.002
let irep = -i(Vrd)
meas dc vdsat_c63_v09 when irep=0.98*irep[length(irep)-1]

* Print the four margins and the least of them
* Each replica sweep is a plot of its own, so earlier results are read through their plot names.
let margin_c0_v03_mv = (dc2.vx_c0_v03 - dc3.vdsat_c0_v03)*1000
let margin_c0_v09_mv = (dc2.vx_c0_v09 - dc4.vdsat_c0_v09)*1000
let margin_c63_v03_mv = (dc2.vx_c63_v03 - dc5.vdsat_c63_v03)*1000
let margin_c63_v09_mv = (dc2.vx_c63_v09 - vdsat_c63_v09)*1000
let margins = vector(4)
let margins[0] = margin_c0_v03_mv
let margins[1] = margin_c0_v09_mv
let margins[2] = margin_c63_v03_mv
let margins[3] = margin_c63_v09_mv
let m2_margin_mv = vecmin(margins)
print margin_c0_v03_mv margin_c0_v09_mv margin_c63_v03_mv margin_c63_v09_mv
print m2_margin_mv
.endc
.end
