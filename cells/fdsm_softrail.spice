* Soft rail regulator

* Setpoint, follower and folded drain, driving the pass gate X
.subckt fdsm_softrail_control VRAIL X VGN VBP VDD VSS

* Setpoint current, 10 uA
* Ten times the reference diode's W/L. Fingers of 10 um, near the diode's 12 um, because wider
* single fingers carry up to half less per micron in the kit's model.
XMDA VD_1 VBP VDD VDD sg13_lv_pmos w=30u l=10u ng=3 ad=7.2p as=7.2p pd=41.44u ps=41.44u
XMDB VD VBP VD_1 VDD sg13_lv_pmos w=30u l=10u ng=3 ad=7.2p as=7.2p pd=41.44u ps=41.44u

* R_D, 48 kOhm
* V_D near 0.42 V at tt with 3 uA in M2. The rsil share (23%) raises R_D's coefficient to about
* 840 ppm/K, so V_D rises about 40 mV from -40 to 85 C against the fall of the ring's swing
* charge. With 14% the ring still ran 3% faster at 85 C than at -40 C (loop_rail, tt).
XRDP VD RD_1 VSS rppd w=0.5u l=72.4u b=0
XRDS RD_1 VSS VSS rsil w=0.5u l=809u b=0

* Droop copy, three shared units
* 3/8 of M2's current into R_D gives about 18 kOhm of droop per ampere of M2 current. The
* units are written as a stack of three-finger devices.
XMWA VD VGN MW_1 VSS sg13_lv_nmos w=12u l=10u ng=3
XMWB MW_1 VGN MW_2 VSS sg13_lv_nmos w=12u l=10u ng=3
XMWC MW_2 VGN MW_3 VSS sg13_lv_nmos w=12u l=10u ng=3
XMWD MW_3 VGN VSS VSS sg13_lv_nmos w=12u l=10u ng=3

* Replica follower
* Timing-gate length and n-well on VRAIL, 0.25 uA at 0.06 uA per micron of width
XMF F VD VRAIL VRAIL sg13_lv_pmos w=4.25u l=4u ng=1 ad=1.445p as=1.445p pd=9.18u ps=9.18u

* Load followers
* Seven replicas in one device, at the same density, with their drains to ground. They give the
* rail about 30 uS, so only an eighth of the rail's conductance reaches X and the crossover stays
* near 80 kHz with 10 pF at X (loop_rail, tt and ff_hot). They also pull the rail back after an
* overshoot.
XML VSS VD VRAIL VRAIL sg13_lv_pmos w=29.75u l=4u ng=7 ad=6.29p as=6.29p pd=36.96u ps=36.96u

* Folded drain
* The follower drain is folded through MCAS because X must sit above VRAIL when the pass
* device needs a small VSG (ff, 85 C, 1.32 V). A plain follower leaves saturation there.
* 0.5 uA sink at F, equal to the VBN diode
XMNB F VBN VSS VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* Cascode at 0.25 uA, short because F is a low-impedance node
XMCAS X VCN F VSS sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 0.25 uA source into X, long stack for a high R_X
XMXA X_1 VBP VDD VDD sg13_lv_pmos w=1.5u l=10u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMXB X_2 VBP X_1 VDD sg13_lv_pmos w=1.5u l=10u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMXC X_3 VBP X_2 VDD sg13_lv_pmos w=1.5u l=10u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMXD X VBP X_3 VDD sg13_lv_pmos w=1.5u l=10u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* Sink bias VBN, 0.5 uA
XMBA VBN_1 VBP VDD VDD sg13_lv_pmos w=3u l=10u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMBB VBN_2 VBP VBN_1 VDD sg13_lv_pmos w=3u l=10u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMBC VBN_3 VBP VBN_2 VDD sg13_lv_pmos w=3u l=10u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMBD VBN VBP VBN_3 VDD sg13_lv_pmos w=3u l=10u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
* Long diode, W/L 0.5 to sit well above threshold
XMBN VBN VBN VSS VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Bleed, 0.2 uA from the reference
* Gives the rail a defined current when the pass device and the load followers are off
XMBL VRAIL VBN VSS VSS sg13_lv_nmos w=0.8u l=4u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

* Cascode bias VCN, 0.25 uA
XMGA VCN_1 VBP VDD VDD sg13_lv_pmos w=1.5u l=10u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMGB VCN_2 VBP VCN_1 VDD sg13_lv_pmos w=1.5u l=10u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMGC VCN_3 VBP VCN_2 VDD sg13_lv_pmos w=1.5u l=10u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMGD VCN VBP VCN_3 VDD sg13_lv_pmos w=1.5u l=10u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
* Same density as MCAS
XMCD VCN VCN K VSS sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* Weak long device puts F near 0.2 V, so X can fall to 0.3 V at ss, -40 C
XMKD K VCN VSS VSS sg13_lv_nmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* Start-up pull-down on X
* X rises with VDD through C_X, and the fold alone would slew it down for tens of microseconds.
* MSU and MSL pull about 3 uA out of X until the sense follower MSS sees VRAIL within about
* 50 mV of its final value.
* Sense follower twice the replica's width, so it can carry four times MSK's 0.125 uA near the end
XMSS S VD VRAIL VRAIL sg13_lv_pmos w=8.5u l=4u ng=1 ad=2.89p as=2.89p pd=17.68u ps=17.68u
XMSK S VBN VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* Weak pull-up holds G at VDD while S is low
XMGU G VBP VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMGD G S VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSU X G U VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* Six times the VBN diode, about 3 uA
XMSL U VBN VSS VSS sg13_lv_nmos w=12u l=4u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u

.ends fdsm_softrail_control

* Pass device and the loop's capacitors
.subckt fdsm_softrail_pass VRAIL X VDD VSS

* Pass device
* W/L 2 and 4 um long, 54 uS at 9.9 uA (operating point, tt), under half the gm of a 10u/0.5u
* device. It keeps 0.17 V across it at the top of the droop at ss_cold, with X at 0.41 V
* (loop_rail, ss_cold).
XMP VRAIL X VDD VDD sg13_lv_pmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* Compensation at X
* 10 pF of MIM makes X the dominant pole. It is referenced to VDD so X follows a supply step.
XCX X VDD cap_cmim w=82u l=82u

* Rail capacitor, 2.4 pF
XCR VRAIL VSS cap_cmim w=40u l=40u

.ends fdsm_softrail_pass

* Kept as two halves so the loop bench can open it at X
.subckt fdsm_softrail VRAIL VGN VBP VDD VSS
XCTL VRAIL X VGN VBP VDD VSS fdsm_softrail_control
XPAS VRAIL X VDD VSS fdsm_softrail_pass
.ends fdsm_softrail
