* Soft rail regulator

* Setpoint, follower and folded drain, driving the pass gate X
.subckt fdsm_softrail_control VRAIL X VGN VBP VDD VSS

* Setpoint V_D
* 1 uA copy of the reference, at the reference diode's W/L
XMDA VD_1 VBP VDD VDD sg13_lv_pmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMDB VD_2 VBP VD_1 VDD sg13_lv_pmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMDC VD_3 VBP VD_2 VDD sg13_lv_pmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMDD VD VBP VD_3 VDD sg13_lv_pmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
* 470 kOhm, less the droop copy, puts V_D near 0.42 V and VRAIL near 0.82 V at tt
XRD VD VSS VSS rppd w=0.5u l=920u b=0

* Droop copy of the control current
* W/L a hundred-and-twentieth of M2, about 25 nA. A fourfold droop bent the curve down at ss_cold and
* ff_hot; at ff_hot the lower rail leaves the ring's copy of M2 short of saturation at the top of the span.
XMWA VD VGN MW_1 VSS sg13_lv_nmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMWB MW_1 VGN MW_2 VSS sg13_lv_nmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMWC MW_2 VGN MW_3 VSS sg13_lv_nmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMWD MW_3 VGN MW_4 VSS sg13_lv_nmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMWE MW_4 VGN MW_5 VSS sg13_lv_nmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMWF MW_5 VGN MW_6 VSS sg13_lv_nmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMWG MW_6 VGN MW_7 VSS sg13_lv_nmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMWH MW_7 VGN MW_8 VSS sg13_lv_nmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMWI MW_8 VGN MW_9 VSS sg13_lv_nmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMWJ MW_9 VGN MW_10 VSS sg13_lv_nmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMWK MW_10 VGN MW_11 VSS sg13_lv_nmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMWL MW_11 VGN VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* Replica follower
* Same length and n-well as a ring timing gate, 0.5 uA keeps it near threshold. It keeps the
* gate's width from before the timing trim (8.5u against 7.1u), since only the length and the well
* set the threshold that the replica tracks.
XMF F VD VRAIL VRAIL sg13_lv_pmos w=8.5u l=4u ng=1 ad=2.89p as=2.89p pd=17.68u ps=17.68u

* Folded drain
* The follower drain is folded through MCAS because X must sit above VRAIL when the pass
* device needs a small VSG (ff, 85 C, 1.32 V). A plain follower leaves saturation there.
* 1 uA sink at F, twice the VBN diode
XMNB F VBN VSS VSS sg13_lv_nmos w=4u l=4u ng=2 ad=0.68p as=1.36p pd=2.34u ps=9.36u
* Cascode at 0.5 uA, short because F is a low-impedance node
XMCAS X VCN F VSS sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 0.5 uA source into X, long stack for a high R_X
XMXA X_1 VBP VDD VDD sg13_lv_pmos w=3u l=10u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMXB X_2 VBP X_1 VDD sg13_lv_pmos w=3u l=10u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMXC X_3 VBP X_2 VDD sg13_lv_pmos w=3u l=10u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMXD X VBP X_3 VDD sg13_lv_pmos w=3u l=10u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* Sink bias VBN
XMBA VBN_1 VBP VDD VDD sg13_lv_pmos w=3u l=10u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMBB VBN_2 VBP VBN_1 VDD sg13_lv_pmos w=3u l=10u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMBC VBN_3 VBP VBN_2 VDD sg13_lv_pmos w=3u l=10u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMBD VBN VBP VBN_3 VDD sg13_lv_pmos w=3u l=10u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
* Long diode, W/L 0.5 to sit well above threshold
XMBN VBN VBN VSS VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Bleed, 0.2 uA from the reference
* Lets the rail fall back after an overshoot, when the pass device is off and the ring draws little
XMBL VRAIL VBN VSS VSS sg13_lv_nmos w=0.8u l=4u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

* Cascode bias VCN, 0.25 uA
XMGA VCN_1 VBP VDD VDD sg13_lv_pmos w=1.5u l=10u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMGB VCN_2 VBP VCN_1 VDD sg13_lv_pmos w=1.5u l=10u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMGC VCN_3 VBP VCN_2 VDD sg13_lv_pmos w=1.5u l=10u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMGD VCN VBP VCN_3 VDD sg13_lv_pmos w=1.5u l=10u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
* Same density as MCAS
XMCD VCN VCN K VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* Narrow diode puts F near 0.4 V, clear of both the sink and the follower
XMKD K K VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends fdsm_softrail_control

* Pass device and the loop's capacitors
.subckt fdsm_softrail_pass VRAIL X VDD VSS

* Pass device
* Short and wide for the ring's 7 to 8 uA. At ss, -40 C, 1.08 V it keeps only 0.10 V across it, below
* the 0.15 V that the rail needs to stay in regulation there.
XMP VRAIL X VDD VDD sg13_lv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* Compensation at X
* About 24 pF makes X the dominant pole with the ring running (68 to 76 degrees in the loop
* bench). 6 pF gave 42 degrees once the ring's running load replaced its trip-point load. It is
* referenced to VDD so X follows a supply step.
XMCX VDD X VDD VDD sg13_lv_pmos w=160u l=20u ng=8

* Rail capacitor
* 2.4 pF is enough because the ring's draw is nearly DC with both edges starved
XCR VRAIL VSS cap_cmim w=40u l=40u

.ends fdsm_softrail_pass

* Kept as two halves so the loop bench can open it at X
.subckt fdsm_softrail VRAIL VGN VBP VDD VSS
XCTL VRAIL X VGN VBP VDD VSS fdsm_softrail_control
XPAS VRAIL X VDD VSS fdsm_softrail_pass
.ends fdsm_softrail
