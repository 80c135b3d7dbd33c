* Centre-frequency DAC
.subckt fdsm_dac IREF VBP IX D0 D1 D2 D3 D4 D5 VDD VSS

* Reference diode
* Eight 12u/10u units in series, 960 um^2 at gm/I near 5. W/L 0.15 keeps the ratio of every VBP
* copy in the other blocks.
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

* Fixed I0
* Two strings of six reference units, written as two-finger devices, 2.62 uA at tt. I0 also
* covers the 0.25 uA that M1 takes out of IX, since IX sits above VGN.
XM0A IX VBP m0_1 VDD sg13_lv_pmos w=24u l=10u ng=2
XM0B m0_1 VBP m0_2 VDD sg13_lv_pmos w=24u l=10u ng=2
XM0C m0_2 VBP m0_3 VDD sg13_lv_pmos w=24u l=10u ng=2
XM0D m0_3 VBP m0_4 VDD sg13_lv_pmos w=24u l=10u ng=2
XM0E m0_4 VBP m0_5 VDD sg13_lv_pmos w=24u l=10u ng=2
XM0F m0_5 VBP VDD VDD sg13_lv_pmos w=24u l=10u ng=2

* Bit array
* One 0.15u/10u finger per unit, 136 nA at tt. Bit k is 2^k equal fingers of one device, so a
* deck evaluates six devices and each bit keeps its own mismatch draw. A single 10 um device on
* VBP cannot carry one LSB, so each unit carries about nine and the divider scales the sum down.
* An NMOS switch on the code bit steers a bit into S, and a PMOS switch on the same bit dumps it.
* A dumped node rises until the PMOS conducts, which keeps the unit saturated.

* Bit 0, 1 unit
XU0 u0 VBP VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1
XMS0 u0 D0 S VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMD0 VSS D0 u0 VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Bit 1, 2 units
XU1 u1 VBP VDD VDD sg13_lv_pmos w=0.3u l=10u ng=2
XMS1 u1 D1 S VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMD1 VSS D1 u1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Bit 2, 4 units
XU2 u2 VBP VDD VDD sg13_lv_pmos w=0.6u l=10u ng=4
XMS2 u2 D2 S VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMD2 VSS D2 u2 VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Bit 3, 8 units
XU3 u3 VBP VDD VDD sg13_lv_pmos w=1.2u l=10u ng=8
XMS3 u3 D3 S VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMD3 VSS D3 u3 VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Bit 4, 16 units
XU4 u4 VBP VDD VDD sg13_lv_pmos w=2.4u l=10u ng=16
XMS4 u4 D4 S VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMD4 VSS D4 u4 VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Bit 5, 32 units
XU5 u5 VBP VDD VDD sg13_lv_pmos w=4.8u l=10u ng=32
XMS5 u5 D5 S VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMD5 VSS D5 u5 VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Divider, nine to one
* Nine 4u/10u fingers against one, two in series for a low gm/I. Fingers of one width are needed
* because a single 18u device against a 2u one mirrored 14:1 (edge conduction in weak inversion).
XMNSA S S s_1 VSS sg13_lv_nmos w=36u l=10u ng=9 ad=7.44p as=7.44p pd=43.72u ps=43.72u
XMNSB s_1 S VSS VSS sg13_lv_nmos w=36u l=10u ng=9 ad=7.44p as=7.44p pd=43.72u ps=43.72u
XMNOA T S o_2 VSS sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMNOB o_2 S VSS VSS sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* Turnaround into IX, 1:1
* Four 6u/10u in series, the reference's W/L, for its flicker (240 um^2 at gm/I near 5)
XMTA T T t_1 VDD sg13_lv_pmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMTB t_1 T t_2 VDD sg13_lv_pmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMTC t_2 T t_3 VDD sg13_lv_pmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMTD t_3 T VDD VDD sg13_lv_pmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMOA IX T o_1 VDD sg13_lv_pmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMOB o_1 T o_3 VDD sg13_lv_pmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMOC o_3 T o_4 VDD sg13_lv_pmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMOD o_4 T VDD VDD sg13_lv_pmos w=6u l=10u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

.ends fdsm_dac
