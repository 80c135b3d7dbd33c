* Soft-rail loop gain by double injection

.include $ROOT/cells/fdsm_softrail.spice

* Supply and bias stand-ins
Vdd vdd 0 {vdd}
Ic vdd vgn 3u
Iref vbp 0 1u

* M2 replica makes VGN
XM2A vgn vgn m2_1 0 sg13_lv_nmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM2B m2_1 vgn m2_2 0 sg13_lv_nmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM2C m2_2 vgn m2_3 0 sg13_lv_nmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM2D m2_3 vgn 0 0 sg13_lv_nmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* Reference diode makes VBP
XMRA vbp vbp mr_1 vdd sg13_lv_pmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMRB mr_1 vbp mr_2 vdd sg13_lv_pmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMRC mr_2 vbp mr_3 vdd sg13_lv_pmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMRD mr_3 vbp vdd vdd sg13_lv_pmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* Soft rail in its two halves, loop opened at the pass gate
Xctl vrail x_drive vgn vbp vdd 0 fdsm_softrail_control
Vinj x x_drive dc 0 ac 1
Iinj 0 x_drive dc 0 ac 0
Xpas vrail x vdd 0 fdsm_softrail_pass

* Ring as the rail's load
Xring vrail vgn p n 0 fdsm_ring

* Level shifter input copy on P and N
XLP 0 p 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XLN 0 n 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Wire loads
Cw1 vrail 0 10f
Cw2 vgn 0 5f
Cw3 vbp 0 5f
Cw4 p 0 3f
Cw5 n 0 3f

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(x) v(x_drive) i(Vinj) v(vrail)

* Report the operating point
op
let vrail_op = v(vrail)
let x_op = v(x)
print vrail_op x_op

* Run the voltage injection, then the current injection
ac dec 20 1 1g
let va = v(x_drive)
let vb = v(x)
echo "voltage injection done"
alter Vinj acmag=0
alter Iinj acmag=1
ac dec 20 1 1g
let ib = -i(Vinj)
echo "current injection done"

* Combine both into the loop gain
let tv = -ac1.va/ac1.vb
let ti = -(ib - 1)/ib
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac rail_ugf_hz when loop_db=0 fall=1
meas ac rail_phase_at_ugf find loop_ph at=rail_ugf_hz
let rail_phase_margin_deg = 180 + rail_phase_at_ugf
let rail_loop_gain_db = loop_db[0]
let rail_ugf_khz = rail_ugf_hz/1000
print rail_loop_gain_db rail_ugf_khz rail_phase_margin_deg
.endc
.end
