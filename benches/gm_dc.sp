* Transconductor and DAC DC transfer
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0

* Supplies, one per cell for the current split
Vddg vddg 0 {vdd}
Vddd vddd 0 {vdd}
Vdds vdds 0 {vdd}

* Reference current drawn out of IREF
Iref iref 0 1u

* Input behind the 10 kOhm source
Vin vsrc 0 0.6
Rsrc vsrc vin 10k

* Code bits through kit buffers
Vb0 b0 0 {vdd*c0}
Vb1 b1 0 {vdd*c1}
Vb2 b2 0 {vdd*c2}
Vb3 b3 0 {vdd*c3}
Vb4 b4 0 {vdd*c4}
Vb5 b5 0 {vdd*c5}
Xbuf0 d0 b0 vddd 0 sg13g2_buf_1
Xbuf1 d1 b1 vddd 0 sg13g2_buf_1
Xbuf2 d2 b2 vddd 0 sg13g2_buf_1
Xbuf3 d3 b3 vddd 0 sg13g2_buf_1
Xbuf4 d4 b4 vddd 0 sg13g2_buf_1
Xbuf5 d5 b5 vddd 0 sg13g2_buf_1

* Blocks under test, with the M2 current read at the transconductor's VSS
Xgm vin ix vgn vbp vddg gmss fdsm_gm
Vssg gmss 0 0
Xdac iref vbp ixd d0 d1 d2 d3 d4 d5 vddd 0 fdsm_dac
Vdac ixd ix 0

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
Cw7 d1 0 3f
Cw8 d2 0 3f
Cw9 d3 0 3f
Cw10 d4 0 3f
Cw11 d5 0 3f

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
save v(ix) v(vgn) v(vbp) i(Vssg) i(Vddg) i(Vddd) i(Vdac) i(Vrd)

* Sweep VIN at codes 0, 32 and 63
* VSS of the transconductor also carries the VB1 bias, a twin of the follower load, so half of
* the cell's VDD current is taken off to leave M2 alone.
alterparam c5=0
reset
dc Vin 0.3 0.9 0.06
let ic0 = (i(Vssg) + 0.5*i(Vddg))*1e6
echo "code 0 done"
alterparam c5=1
reset
dc Vin 0.3 0.9 0.06
let ic32 = (i(Vssg) + 0.5*i(Vddg))*1e6
let vx32 = v(ix)
let vgn32 = v(vgn)
let vbp32 = v(vbp)
let isupply32 = -(i(Vddg) + i(Vddd))*1e6
let idac32 = i(Vdac)*1e6
echo "code 32 done"
alterparam c0=1
alterparam c1=1
alterparam c2=1
alterparam c3=1
alterparam c4=1
reset
dc Vin 0.3 0.9 0.06
let ic63 = (i(Vssg) + 0.5*i(Vddg))*1e6
let vx63 = v(ix)
let vgn63 = v(vgn)
echo "code 63 done"

* Currents at the span ends and mid-scale
let ic0 = dc1.ic0
let ic32 = dc2.ic32
let vx32 = dc2.vx32
let vgn32 = dc2.vgn32
let vbp32 = dc2.vbp32
let isupply32 = dc2.isupply32
let idac32 = dc2.idac32
let ic_c0_v03_ua = ic0[0]
let ic_c0_v06_ua = ic0[5]
let ic_c0_v09_ua = ic0[10]
let ic_c32_v03_ua = ic32[0]
let ic_c32_v06_ua = ic32[5]
let ic_c32_v09_ua = ic32[10]
let ic_c63_v03_ua = ic63[0]
let ic_c63_v06_ua = ic63[5]
let ic_c63_v09_ua = ic63[10]
print ic_c0_v03_ua ic_c0_v06_ua ic_c0_v09_ua
print ic_c32_v03_ua ic_c32_v06_ua ic_c32_v09_ua
print ic_c63_v03_ua ic_c63_v06_ua ic_c63_v09_ua
let lsb_na = (ic63[5] - ic0[5])/63*1000
let swing_ratio = (ic32[10] - ic32[0])/ic32[5]
let low_end_ratio = ic0[0]/ic0[5]
print lsb_na swing_ratio low_end_ratio

* Best-fit line deviation at code 32
let vin_levels = vector(11)*0.06 + 0.3
let xm = mean(vin_levels)
let ym = mean(ic32)
let slope = mean((vin_levels - xm)*(ic32 - ym))/mean((vin_levels - xm)*(vin_levels - xm))
let residual = ic32 - ym - slope*(vin_levels - xm)
let inl_ic_pct = vecmax(abs(residual))/(ic32[10] - ic32[0])*100
print inl_ic_pct

* Operating point at mid-scale
let vx_v06 = vx32[5]
let vx_min = vecmin(vx32)
let vx_max = vecmax(vx32)
let vx_move_mv = (vx32[10] - vx32[0])*1000
let vgn_v06 = vgn32[5]
let vbp_v06 = vbp32[5]
let idac_c32_ua = idac32[5]
let isupply_ua = isupply32[5]
let m1_vds_v06 = vgn_v06 - vx_v06
print vx_v06 vx_min vx_max vx_move_mv vgn_v06 m1_vds_v06 vbp_v06 idac_c32_ua isupply_ua

* M2 saturation margin at code 63, VIN 0.9 V (largest current)
* The saturation voltage is taken where the replica reaches 98% of its current at 0.6 V.
let vg_hi = vgn63[10]
let vx_hi = vx63[10]
alter Vrg dc = vg_hi
dc Vrd 0.02 0.6 0.002
let irep = -i(Vrd)
let ifull = irep[length(irep)-1]
meas dc vdsat_hi when irep=0.98*ifull
let m2_margin_mv = (dc3.vx_hi - vdsat_hi)*1000
print vdsat_hi m2_margin_mv
.endc
.end
