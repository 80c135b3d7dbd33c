* Transconductor

* Follower half of the FVF
.subckt fdsm_gm_follower VIN IX VGN VBP VDD VSS

* R_in 932 kOhm (3620 squares of rppd); with the 10 kOhm source, R I_c is about 2.8 V
XR1 VIN IX VSS rppd w=0.5u l=1832u b=0

* Follower M1, weak inversion at 0.25 uA, 100 um^2 because its gate noise lands on X
XM1 VGN VB1 IX VSS sg13_lv_nmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* Follower load, 0.25 uA copy of VBP (W/L a quarter of the reference)
XM5A VGN VBP m5_1 VDD sg13_lv_pmos w=1.5u l=10u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM5B m5_1 VBP m5_2 VDD sg13_lv_pmos w=1.5u l=10u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM5C m5_2 VBP m5_3 VDD sg13_lv_pmos w=1.5u l=10u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM5D m5_3 VBP VDD VDD sg13_lv_pmos w=1.5u l=10u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* VB1 bias, twin of the follower load
XM6A VB1 VBP m6_1 VDD sg13_lv_pmos w=1.5u l=10u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM6B m6_1 VBP m6_2 VDD sg13_lv_pmos w=1.5u l=10u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM6C m6_2 VBP m6_3 VDD sg13_lv_pmos w=1.5u l=10u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM6D m6_3 VBP VDD VDD sg13_lv_pmos w=1.5u l=10u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* M3 replicates M1 so VX sits at M4's VGS
XM3 VB1 VB1 VX1 VSS sg13_lv_nmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* M4 sets VX near 0.38 V at 0.25 uA, 156 um^2 for flicker
XM4A VX1 VX1 m4_1 VSS sg13_lv_nmos w=2.6u l=10u ng=1 ad=0.884p as=0.884p pd=5.88u ps=5.88u
XM4B m4_1 VX1 m4_2 VSS sg13_lv_nmos w=2.6u l=10u ng=1 ad=0.884p as=0.884p pd=5.88u ps=5.88u
XM4C m4_2 VX1 m4_3 VSS sg13_lv_nmos w=2.6u l=10u ng=1 ad=0.884p as=0.884p pd=5.88u ps=5.88u
XM4D m4_3 VX1 m4_4 VSS sg13_lv_nmos w=2.6u l=10u ng=1 ad=0.884p as=0.884p pd=5.88u ps=5.88u
XM4E m4_4 VX1 m4_5 VSS sg13_lv_nmos w=2.6u l=10u ng=1 ad=0.884p as=0.884p pd=5.88u ps=5.88u
XM4F m4_5 VX1 VSS VSS sg13_lv_nmos w=2.6u l=10u ng=1 ad=0.884p as=0.884p pd=5.88u ps=5.88u
.ends

* Shunt M2 of the FVF
.subckt fdsm_gm_shunt IX VGN VSS

* 240 um^2 at gm/I near 6 for flicker, split into 10 um devices
XM2A IX VGN m2_1 VSS sg13_lv_nmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM2B m2_1 VGN m2_2 VSS sg13_lv_nmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM2C m2_2 VGN m2_3 VSS sg13_lv_nmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM2D m2_3 VGN VSS VSS sg13_lv_nmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
.ends

.subckt fdsm_gm VIN IX VGN VBP VDD VSS
XF VIN IX VGN VBP VDD VSS fdsm_gm_follower
XS IX VGN VSS fdsm_gm_shunt
.ends
