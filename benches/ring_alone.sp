* Ring frequency on a held rail

* Rail and bias supplies
Vrail vrail 0 0.8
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

* Ring under test
Xring vrail vgn p n 0 fdsm_ring

* Level shifter input copy on P and N
XLP 0 p 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XLN 0 n 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Kick the ring out of its metastable point
.ic v(xring.r0)=0

.control
set num_threads=1
option method=gear reltol=1e-4 chgtol=1e-16
save v(p)

* Measure two windows of five periods after the start-up has died away.
* A figure is printed only when they agree within 0.1%, so a stopped or drifting ring fails the row.
tran 5n 24u
meas tran first trig v(p) val=0.4 rise=6 targ v(p) val=0.4 rise=11
meas tran second trig v(p) val=0.4 rise=11 targ v(p) val=0.4 rise=16
let drift = abs(first/second - 1)
echo "ring_drift = $&drift"
if drift < 1e-3
  let f_mhz = 10 / (first + second) / 1e6
  echo "f_mhz = $&f_mhz"
else
  echo "error: the ring has not settled (windows differ by $&drift)"
  quit 1
end
.endc
.end
