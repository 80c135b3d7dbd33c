* Transconductor

* Shared unit of the control current
* M2 and every copy on VGN elsewhere are counts of this stack (160 um^2).
.subckt fdsm_gm_unit D G S
XMA D G m_1 S sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMB m_1 G m_2 S sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMC m_2 G m_3 S sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMD m_3 G S S sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
.ends fdsm_gm_unit

* Follower half of the FVF
.subckt fdsm_gm_follower VIN IX VGN VBP VDD VSS

* R_in 932 kOhm (3664 squares of rppd); with the 10 kOhm source, R I_c is about 2.8 V
XR1 VIN IX VSS rppd w=0.5u l=1832u b=0

* Follower M1
* M1 is a PMOS with its n-well on IX, and IX sits above VGN. The shared unit puts VGN only 0.25
* to 0.40 V above ground, too low to fit an NMOS follower and M2 below it.
* 20u/2u at 0.25 uA, weak inversion. At 10u/10u its gate load on IX cut the FVF margin to
* 47 degrees, and the long device's low threshold left M3's sink in triode at ff_hot.
XM1 VGN VB1 IX IX sg13_lv_pmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u

* Follower sink, one shared unit at 0.25 uA
XSINK VGN VBN VSS fdsm_gm_unit

* VX setting
* IX sits at VBN + R4 I4, because M3 is M1's twin at M1's current and its VSG cancels M1's. VBN is
* a shared unit's VGS, so IX keeps a steady window above VGN over the corners. With VB1 taken
* across a resistor alone, IX fell 0.2 V from ss_cold to ff_hot against 0.09 V for VGN.
* 0.5 uA copy of VBP (half the reference's W/L), shared by R4 and M3
XM6A VR VBP m6_1 VDD sg13_lv_pmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM6B m6_1 VBP m6_2 VDD sg13_lv_pmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM6C m6_2 VBP m6_3 VDD sg13_lv_pmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM6D m6_3 VBP m6_4 VDD sg13_lv_pmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM6E m6_4 VBP m6_5 VDD sg13_lv_pmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM6F m6_5 VBP m6_6 VDD sg13_lv_pmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM6G m6_6 VBP m6_7 VDD sg13_lv_pmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM6H m6_7 VBP VDD VDD sg13_lv_pmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
* 1.15 MOhm, a 0.29 V window at 0.25 uA
XR4 VR VBN VSS rppd w=0.5u l=2264u b=0
* VBN diode, one shared unit
XNDIODE VBN VBN VSS fdsm_gm_unit
* M1's twin, which needs VB1 near 0.2 V for the sink below
XM3 VB1 VB1 VR VR sg13_lv_pmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
* M3's sink, one shared unit
* A resistor load here saves 7 ppm of flicker, but M3's current then drifts from M1's over the
* rppd corners.
XSINK3 VB1 VBN VSS fdsm_gm_unit
.ends fdsm_gm_follower

* Shunt M2 of the FVF
* Eight shared units, 1280 um^2 at gm/I near 12 and 3 uA. The units are written as one stack of
* eight-finger devices, which the deck evaluates as four devices.
.subckt fdsm_gm_shunt IX VGN VSS
XM2A IX VGN m2_1 VSS sg13_lv_nmos w=32u l=10u ng=8
XM2B m2_1 VGN m2_2 VSS sg13_lv_nmos w=32u l=10u ng=8
XM2C m2_2 VGN m2_3 VSS sg13_lv_nmos w=32u l=10u ng=8
XM2D m2_3 VGN VSS VSS sg13_lv_nmos w=32u l=10u ng=8
.ends fdsm_gm_shunt

* Kept as two halves so that the loop testbench can open the FVF between M1's drain and VGN
.subckt fdsm_gm VIN IX VGN VBP VDD VSS
XF VIN IX VGN VBP VDD VSS fdsm_gm_follower
XS IX VGN VSS fdsm_gm_shunt
.ends fdsm_gm
