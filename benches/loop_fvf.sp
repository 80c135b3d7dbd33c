* FVF loop gain by double injection
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/fdsm_gm.spice

* Supplies and reference
Vdd vdd 0 {vdd}
Iref iref 0 1u

* Mid-scale input behind the 10 kOhm source
Vin vsrc 0 0.6
Rsrc vsrc vin 10k

* Code 32 through kit buffers
Vb0 b0 0 0
Vb5 b5 0 {vdd}
Xbuf0 d0 b0 vdd 0 sg13g2_buf_1
Xbuf5 d5 b5 vdd 0 sg13g2_buf_1

* Transconductor in its two halves, loop opened between M1's drain and the VGN net
Xfol vin ix vgn_drive vbp vdd 0 fdsm_gm_follower
Vinj vgn vgn_drive dc 0 ac 1
Iinj 0 vgn_drive dc 0 ac 0
Xshunt ix vgn 0 fdsm_gm_shunt
Xdac iref vbp ix d0 d0 d0 d0 d0 d5 vdd 0 fdsm_dac

* Ring and soft-rail mirror stand-in: 250 um^2 of NMOS gate on VGN
XLA vst vgn l1 0 sg13_lv_nmos w=6.25u l=10u ng=1 ad=2.125p as=2.125p pd=13.18u ps=13.18u
XLB l1 vgn l2 0 sg13_lv_nmos w=6.25u l=10u ng=1 ad=2.125p as=2.125p pd=13.18u ps=13.18u
XLC l2 vgn l3 0 sg13_lv_nmos w=6.25u l=10u ng=1 ad=2.125p as=2.125p pd=13.18u ps=13.18u
XLD l3 vgn 0 0 sg13_lv_nmos w=6.25u l=10u ng=1 ad=2.125p as=2.125p pd=13.18u ps=13.18u
Vst vst 0 0.4

* Wire loads
Cw1 vin 0 5f
Cw2 ix 0 5f
Cw3 vgn 0 5f
Cw4 vbp 0 5f
Cw5 iref 0 5f
Cw6 d0 0 3f
Cw7 d5 0 3f

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vgn) v(vgn_drive) i(Vinj)

* Run the voltage injection, then the current injection
ac dec 20 0.1 100meg
let va = v(vgn_drive)
let vb = v(vgn)
echo "voltage injection done"
alter Vinj acmag=0
alter Iinj acmag=1
ac dec 20 0.1 100meg
let ib = -i(Vinj)
echo "current injection done"

* Combine both into the loop gain
let tv = -ac1.va/ac1.vb
let ti = -(ib - 1)/ib
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at_ugf find loop_ph at=ugf_hz
let phase_margin_deg = 180 + phase_at_ugf
let loop_gain_db = loop_db[0]
let ugf_khz = ugf_hz/1000
print loop_gain_db ugf_khz phase_margin_deg
.endc
.end
