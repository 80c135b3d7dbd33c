* Transconductor

* Follower half of the FVF
.subckt fdsm_gm_follower VIN IX VGN VBP VDD VSS

* R_in 885 kOhm (3480 squares of rppd) centres the swing between ss_cold and ff_hot
XR1 VIN IX VSS rppd w=0.5u l=1740u b=0

* Follower M1, weak inversion at 0.25 uA, 100 um^2 because its gate noise lands on X
XM1 VGN VB1 IX VSS sg13_lv_nmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* Follower load, 0.25 uA copy of VBP (a quarter of the reference's W/L)
XM5A VGN VBP m5_1 VDD sg13_lv_pmos w=3u l=10u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM5B m5_1 VBP m5_2 VDD sg13_lv_pmos w=3u l=10u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM5C m5_2 VBP m5_3 VDD sg13_lv_pmos w=3u l=10u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM5D m5_3 VBP m5_4 VDD sg13_lv_pmos w=3u l=10u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM5E m5_4 VBP m5_5 VDD sg13_lv_pmos w=3u l=10u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM5F m5_5 VBP m5_6 VDD sg13_lv_pmos w=3u l=10u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM5G m5_6 VBP m5_7 VDD sg13_lv_pmos w=3u l=10u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM5H m5_7 VBP VDD VDD sg13_lv_pmos w=3u l=10u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* VB1 bias, twin of the follower load
XM6A VB1 VBP m6_1 VDD sg13_lv_pmos w=3u l=10u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM6B m6_1 VBP m6_2 VDD sg13_lv_pmos w=3u l=10u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM6C m6_2 VBP m6_3 VDD sg13_lv_pmos w=3u l=10u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM6D m6_3 VBP m6_4 VDD sg13_lv_pmos w=3u l=10u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM6E m6_4 VBP m6_5 VDD sg13_lv_pmos w=3u l=10u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM6F m6_5 VBP m6_6 VDD sg13_lv_pmos w=3u l=10u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM6G m6_6 VBP m6_7 VDD sg13_lv_pmos w=3u l=10u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM6H m6_7 VBP VDD VDD sg13_lv_pmos w=3u l=10u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* VX setting
* VX = VX1 + VGS(M3) - VGS(M1) is held near 0.39 V at every corner. A diode for VX1 fell 86 mV
* from ss, -40 C to ff, 85 C while M2's saturation voltage rose, and left M2 in triode at code 63.
* M3 at a twentieth of M1's W/L gives a gap that rises with temperature and cancels the fall of
* the resistor.
* M3 4u/80u, 320 um^2 because its flicker lands on X unattenuated
XM3A VB1 VB1 m3_1 VSS sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM3B m3_1 VB1 m3_2 VSS sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM3C m3_2 VB1 m3_3 VSS sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM3D m3_3 VB1 m3_4 VSS sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM3E m3_4 VB1 m3_5 VSS sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM3F m3_5 VB1 m3_6 VSS sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM3G m3_6 VB1 m3_7 VSS sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM3H m3_7 VB1 VX1 VSS sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 867 kOhm rppd carries M6's 0.25 uA, about 0.215 V at tt. The 17 kOhm above 850 lift VX by 4 mV for
* M2 at ff_hot and code 63, and take the same 4 mV from M1.
XR4 VX1 VSS VSS rppd w=0.5u l=1683.2u b=0
.ends

* Shunt M2 of the FVF
.subckt fdsm_gm_shunt IX VGN VSS

* 960 um^2 at gm/I near 6 keeps its flicker near 11 ppm; 10 um devices in series
XM2A IX VGN m2_1 VSS sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XM2B m2_1 VGN m2_2 VSS sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XM2C m2_2 VGN m2_3 VSS sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XM2D m2_3 VGN m2_4 VSS sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XM2E m2_4 VGN m2_5 VSS sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XM2F m2_5 VGN m2_6 VSS sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XM2G m2_6 VGN m2_7 VSS sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XM2H m2_7 VGN VSS VSS sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
.ends

* Kept as two halves so that the loop testbench can open the FVF between M1's drain and VGN
.subckt fdsm_gm VIN IX VGN VBP VDD VSS
XF VIN IX VGN VBP VDD VSS fdsm_gm_follower
XS IX VGN VSS fdsm_gm_shunt
.ends
