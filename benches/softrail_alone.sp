* Soft rail set point at a held control current

* Supplies
Vdd vdd 0 {vdd}
Vbias vb 0 {vdd}

* Stand-in for M2 makes VGN from the control current
Ic vb vgn 3u
XM2A vgn vgn m2_1 0 sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XM2B m2_1 vgn m2_2 0 sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XM2C m2_2 vgn m2_3 0 sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XM2D m2_3 vgn m2_4 0 sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XM2E m2_4 vgn m2_5 0 sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XM2F m2_5 vgn m2_6 0 sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XM2G m2_6 vgn m2_7 0 sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XM2H m2_7 vgn 0 0 sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u

* Reference diode makes VBP from 1 uA
Iref vbp 0 1u
XMRA vbp vbp mr_1 vb sg13_lv_pmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMRB mr_1 vbp mr_2 vb sg13_lv_pmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMRC mr_2 vbp mr_3 vb sg13_lv_pmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMRD mr_3 vbp vb vb sg13_lv_pmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* Rail under test
* The sink is the ring's average draw at 3 uA of control current (6.8 to 9.0 uA over the corners)
Xrail vrail vgn vbp vdd 0 fdsm_softrail
Iring vrail 0 7.4u

.control
set num_threads=1
option method=gear reltol=1e-4 chgtol=1e-16

* Find the operating point and compare the rail with its set point V_D
op
let vrail_v = v(vrail)
let vd_v = v(xrail.xctl.vd)
let vrail_over_vd_mv = 1e3*(vrail_v - vd_v)
echo "vrail_v = $&vrail_v"
echo "vd_v = $&vd_v"
echo "vrail_over_vd_mv = $&vrail_over_vd_mv"
.endc
.end
