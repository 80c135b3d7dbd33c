* Centre-frequency DAC
.subckt fdsm_dac IREF VBP IX D0 D1 D2 D3 D4 D5 VDD VSS

* Reference diode, 1 uA at gm/I near 5; 960 um^2 holds its flicker near 16 ppm
XMRA IREF IREF mr_1 VDD sg13_lv_pmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMRB mr_1 IREF mr_2 VDD sg13_lv_pmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMRC mr_2 IREF mr_3 VDD sg13_lv_pmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMRD mr_3 IREF mr_4 VDD sg13_lv_pmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMRE mr_4 IREF mr_5 VDD sg13_lv_pmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMRF mr_5 IREF mr_6 VDD sg13_lv_pmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMRG mr_6 IREF mr_7 VDD sg13_lv_pmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMRH mr_7 IREF VDD VDD sg13_lv_pmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u

* Ties VBP to the diode; a kit resistor because SPICE cannot short two ports
XR1 IREF VBP VSS rppd w=0.5u l=0.5u b=0

* Fixed I0 of 1.96 uA; sized by simulation because the mirrors' gate leakage pulls VBP
XM0A IX VBP m0_1 VDD sg13_lv_pmos w=28u l=10u ng=1 ad=9.52p as=9.52p pd=56.68u ps=56.68u
XM0B m0_1 VBP m0_2 VDD sg13_lv_pmos w=28u l=10u ng=1 ad=9.52p as=9.52p pd=56.68u ps=56.68u
XM0C m0_2 VBP m0_3 VDD sg13_lv_pmos w=28u l=10u ng=1 ad=9.52p as=9.52p pd=56.68u ps=56.68u
XM0D m0_3 VBP m0_4 VDD sg13_lv_pmos w=28u l=10u ng=1 ad=9.52p as=9.52p pd=56.68u ps=56.68u
XM0E m0_4 VBP m0_5 VDD sg13_lv_pmos w=28u l=10u ng=1 ad=9.52p as=9.52p pd=56.68u ps=56.68u
XM0F m0_5 VBP m0_6 VDD sg13_lv_pmos w=28u l=10u ng=1 ad=9.52p as=9.52p pd=56.68u ps=56.68u
XM0G m0_6 VBP m0_7 VDD sg13_lv_pmos w=28u l=10u ng=1 ad=9.52p as=9.52p pd=56.68u ps=56.68u
XM0H m0_7 VBP VDD VDD sg13_lv_pmos w=28u l=10u ng=1 ad=9.52p as=9.52p pd=56.68u ps=56.68u

* Bit units of 15.5 nA per LSB, longer stacks for bits 0 to 2 to stay above minimum width.
* Narrow units carry more than their width ratio, so widths and the bit 0 length were set by
* simulation to keep the major carry monotonic.
* The steering switches are NMOS because IX sits near 0.38 V, too low to turn a PMOS switch on.

* Bit 0, 15.5 nA
XMU0A u0 VBP u0_1 VDD sg13_lv_pmos w=0.172u l=10u ng=1 ad=0.05848p as=0.05848p pd=1.024u ps=1.024u
XMU0B u0_1 VBP u0_2 VDD sg13_lv_pmos w=0.172u l=10u ng=1 ad=0.05848p as=0.05848p pd=1.024u ps=1.024u
XMU0C u0_2 VBP u0_3 VDD sg13_lv_pmos w=0.172u l=10u ng=1 ad=0.05848p as=0.05848p pd=1.024u ps=1.024u
XMU0D u0_3 VBP u0_4 VDD sg13_lv_pmos w=0.172u l=10u ng=1 ad=0.05848p as=0.05848p pd=1.024u ps=1.024u
XMU0E u0_4 VBP u0_5 VDD sg13_lv_pmos w=0.172u l=10u ng=1 ad=0.05848p as=0.05848p pd=1.024u ps=1.024u
XMU0F u0_5 VBP u0_6 VDD sg13_lv_pmos w=0.172u l=10u ng=1 ad=0.05848p as=0.05848p pd=1.024u ps=1.024u
XMU0G u0_6 VBP u0_7 VDD sg13_lv_pmos w=0.172u l=10u ng=1 ad=0.05848p as=0.05848p pd=1.024u ps=1.024u
XMU0H u0_7 VBP u0_8 VDD sg13_lv_pmos w=0.172u l=10u ng=1 ad=0.05848p as=0.05848p pd=1.024u ps=1.024u
XMU0I u0_8 VBP u0_9 VDD sg13_lv_pmos w=0.172u l=10u ng=1 ad=0.05848p as=0.05848p pd=1.024u ps=1.024u
XMU0J u0_9 VBP VDD VDD sg13_lv_pmos w=0.172u l=10u ng=1 ad=0.05848p as=0.05848p pd=1.024u ps=1.024u
XMS0 IX D0 u0 VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMD0 u0 DB0 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIN0 DB0 D0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIP0 DB0 D0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* Bit 1, 31 nA
XMU1A u1 VBP u1_1 VDD sg13_lv_pmos w=0.287u l=10u ng=1 ad=0.09758p as=0.09758p pd=1.254u ps=1.254u
XMU1B u1_1 VBP u1_2 VDD sg13_lv_pmos w=0.287u l=10u ng=1 ad=0.09758p as=0.09758p pd=1.254u ps=1.254u
XMU1C u1_2 VBP u1_3 VDD sg13_lv_pmos w=0.287u l=10u ng=1 ad=0.09758p as=0.09758p pd=1.254u ps=1.254u
XMU1D u1_3 VBP u1_4 VDD sg13_lv_pmos w=0.287u l=10u ng=1 ad=0.09758p as=0.09758p pd=1.254u ps=1.254u
XMU1E u1_4 VBP u1_5 VDD sg13_lv_pmos w=0.287u l=10u ng=1 ad=0.09758p as=0.09758p pd=1.254u ps=1.254u
XMU1F u1_5 VBP u1_6 VDD sg13_lv_pmos w=0.287u l=10u ng=1 ad=0.09758p as=0.09758p pd=1.254u ps=1.254u
XMU1G u1_6 VBP u1_7 VDD sg13_lv_pmos w=0.287u l=10u ng=1 ad=0.09758p as=0.09758p pd=1.254u ps=1.254u
XMU1H u1_7 VBP VDD VDD sg13_lv_pmos w=0.287u l=10u ng=1 ad=0.09758p as=0.09758p pd=1.254u ps=1.254u
XMS1 IX D1 u1 VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMD1 u1 DB1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIN1 DB1 D1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIP1 DB1 D1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* Bit 2, 62 nA
XMU2A u2 VBP u2_1 VDD sg13_lv_pmos w=0.625u l=10u ng=1 ad=0.2125p as=0.2125p pd=1.93u ps=1.93u
XMU2B u2_1 VBP u2_2 VDD sg13_lv_pmos w=0.625u l=10u ng=1 ad=0.2125p as=0.2125p pd=1.93u ps=1.93u
XMU2C u2_2 VBP u2_3 VDD sg13_lv_pmos w=0.625u l=10u ng=1 ad=0.2125p as=0.2125p pd=1.93u ps=1.93u
XMU2D u2_3 VBP u2_4 VDD sg13_lv_pmos w=0.625u l=10u ng=1 ad=0.2125p as=0.2125p pd=1.93u ps=1.93u
XMU2E u2_4 VBP u2_5 VDD sg13_lv_pmos w=0.625u l=10u ng=1 ad=0.2125p as=0.2125p pd=1.93u ps=1.93u
XMU2F u2_5 VBP u2_6 VDD sg13_lv_pmos w=0.625u l=10u ng=1 ad=0.2125p as=0.2125p pd=1.93u ps=1.93u
XMU2G u2_6 VBP u2_7 VDD sg13_lv_pmos w=0.625u l=10u ng=1 ad=0.2125p as=0.2125p pd=1.93u ps=1.93u
XMU2H u2_7 VBP VDD VDD sg13_lv_pmos w=0.625u l=10u ng=1 ad=0.2125p as=0.2125p pd=1.93u ps=1.93u
XMS2 IX D2 u2 VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMD2 u2 DB2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIN2 DB2 D2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIP2 DB2 D2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* Bit 3, 124 nA
XMU3A u3 VBP u3_1 VDD sg13_lv_pmos w=0.626u l=10u ng=1 ad=0.2128p as=0.2128p pd=1.932u ps=1.932u
XMU3B u3_1 VBP u3_2 VDD sg13_lv_pmos w=0.626u l=10u ng=1 ad=0.2128p as=0.2128p pd=1.932u ps=1.932u
XMU3C u3_2 VBP u3_3 VDD sg13_lv_pmos w=0.626u l=10u ng=1 ad=0.2128p as=0.2128p pd=1.932u ps=1.932u
XMU3D u3_3 VBP VDD VDD sg13_lv_pmos w=0.626u l=10u ng=1 ad=0.2128p as=0.2128p pd=1.932u ps=1.932u
XMS3 IX D3 u3 VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMD3 u3 DB3 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIN3 DB3 D3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIP3 DB3 D3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* Bit 4, 248 nA
XMU4A u4 VBP u4_1 VDD sg13_lv_pmos w=1.35u l=10u ng=1 ad=0.459p as=0.459p pd=3.38u ps=3.38u
XMU4B u4_1 VBP u4_2 VDD sg13_lv_pmos w=1.35u l=10u ng=1 ad=0.459p as=0.459p pd=3.38u ps=3.38u
XMU4C u4_2 VBP u4_3 VDD sg13_lv_pmos w=1.35u l=10u ng=1 ad=0.459p as=0.459p pd=3.38u ps=3.38u
XMU4D u4_3 VBP VDD VDD sg13_lv_pmos w=1.35u l=10u ng=1 ad=0.459p as=0.459p pd=3.38u ps=3.38u
XMS4 IX D4 u4 VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMD4 u4 DB4 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIN4 DB4 D4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIP4 DB4 D4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* Bit 5, 496 nA
XMU5A u5 VBP u5_1 VDD sg13_lv_pmos w=2.854u l=10u ng=1 ad=0.9704p as=0.9704p pd=6.388u ps=6.388u
XMU5B u5_1 VBP u5_2 VDD sg13_lv_pmos w=2.854u l=10u ng=1 ad=0.9704p as=0.9704p pd=6.388u ps=6.388u
XMU5C u5_2 VBP u5_3 VDD sg13_lv_pmos w=2.854u l=10u ng=1 ad=0.9704p as=0.9704p pd=6.388u ps=6.388u
XMU5D u5_3 VBP VDD VDD sg13_lv_pmos w=2.854u l=10u ng=1 ad=0.9704p as=0.9704p pd=6.388u ps=6.388u
XMS5 IX D5 u5 VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMD5 u5 DB5 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIN5 DB5 D5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIP5 DB5 D5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

.ends
