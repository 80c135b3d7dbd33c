* Centre-frequency DAC
.subckt fdsm_dac IREF VBP IX D0 D1 D2 D3 D4 D5 VDD VSS

* Reference diode
* Eight 12u/10u units in series take 1 uA at gm/I near 4.8, and 960 um^2 keeps their flicker
* near 16 ppm. The other blocks' VBP copies are scaled to this W/L, so it must not change.
XMRA IREF IREF mr_1 VDD sg13_lv_pmos w=12u l=10u ng=1
XMRB mr_1 IREF mr_2 VDD sg13_lv_pmos w=12u l=10u ng=1
XMRC mr_2 IREF mr_3 VDD sg13_lv_pmos w=12u l=10u ng=1
XMRD mr_3 IREF mr_4 VDD sg13_lv_pmos w=12u l=10u ng=1
XMRE mr_4 IREF mr_5 VDD sg13_lv_pmos w=12u l=10u ng=1
XMRF mr_5 IREF mr_6 VDD sg13_lv_pmos w=12u l=10u ng=1
XMRG mr_6 IREF mr_7 VDD sg13_lv_pmos w=12u l=10u ng=1
XMRH mr_7 IREF VDD VDD sg13_lv_pmos w=12u l=10u ng=1

* Ties VBP to the diode; a kit resistor because SPICE cannot short two ports
XR1 IREF VBP VSS rppd w=0.5u l=0.5u b=0

* Fixed I0 of 1.96 uA
* Two fingers of the reference's 12u/10u unit in each of eight segments, so I0 and the
* diode form one array for a common centroid. It runs at the diode's density (gm/I near 4.8),
* and its 1920 um^2 carries half the diode's flicker power. Gate leakage on VBP takes 1.5% of
* IREF at tt (4% at ff, 85 C) and I0's own gates another 0.5%, so I0 reads 1.96 uA, not 2.
XM0A IX VBP m0_1 VDD sg13_lv_pmos w=24u l=10u ng=2
XM0B m0_1 VBP m0_2 VDD sg13_lv_pmos w=24u l=10u ng=2
XM0C m0_2 VBP m0_3 VDD sg13_lv_pmos w=24u l=10u ng=2
XM0D m0_3 VBP m0_4 VDD sg13_lv_pmos w=24u l=10u ng=2
XM0E m0_4 VBP m0_5 VDD sg13_lv_pmos w=24u l=10u ng=2
XM0F m0_5 VBP m0_6 VDD sg13_lv_pmos w=24u l=10u ng=2
XM0G m0_6 VBP m0_7 VDD sg13_lv_pmos w=24u l=10u ng=2
XM0H m0_7 VBP VDD VDD sg13_lv_pmos w=24u l=10u ng=2

* Unit bias
* A unit of 0.155 um against the reference's 12 um fingers carried 0.835 to 1.228 of its own tt
* current at code 63 from ss, 85 C to ff, -40 C, so the bits take their gate from a diode of
* their own unit, fed with an exact copy of IREF.
* Copy of the reference diode, the same 12u/10u finger in each of its eight segments, 1 uA
XMCA VBC VBP mc_1 VDD sg13_lv_pmos w=12u l=10u ng=1
XMCB mc_1 VBP mc_2 VDD sg13_lv_pmos w=12u l=10u ng=1
XMCC mc_2 VBP mc_3 VDD sg13_lv_pmos w=12u l=10u ng=1
XMCD mc_3 VBP mc_4 VDD sg13_lv_pmos w=12u l=10u ng=1
XMCE mc_4 VBP mc_5 VDD sg13_lv_pmos w=12u l=10u ng=1
XMCF mc_5 VBP mc_6 VDD sg13_lv_pmos w=12u l=10u ng=1
XMCG mc_6 VBP mc_7 VDD sg13_lv_pmos w=12u l=10u ng=1
XMCH mc_7 VBP VDD VDD sg13_lv_pmos w=12u l=10u ng=1
* NMOS turnaround, equal stacks at W/L 0.4, low in weak inversion so the copy keeps its drain
* down to VBU = 0.21 V at ss, 85 C, 1.08 V
XMNAA VBD VBD mna_1 VSS sg13_lv_nmos w=16u l=10u ng=1
XMNAB mna_1 VBD mna_2 VSS sg13_lv_nmos w=16u l=10u ng=1
XMNAC mna_2 VBD mna_3 VSS sg13_lv_nmos w=16u l=10u ng=1
XMNAD mna_3 VBD VSS VSS sg13_lv_nmos w=16u l=10u ng=1
XMNBA VBE VBD mnb_1 VSS sg13_lv_nmos w=16u l=10u ng=1
XMNBB mnb_1 VBD mnb_2 VSS sg13_lv_nmos w=16u l=10u ng=1
XMNBC mnb_2 VBD mnb_3 VSS sg13_lv_nmos w=16u l=10u ng=1
XMNBD mnb_3 VBD VSS VSS sg13_lv_nmos w=16u l=10u ng=1
* Cascode pair, twins, holding the copy's drain at the diode's VBD. Without it the copy ran 4%
* high at 1.32 V, where VBU sits 0.4 V above VBD. At ss, 85 C, 1.08 V the cascode drops out and
* the copy runs 1.6% low.
XMNK VBC VBC VBD VSS sg13_lv_nmos w=16u l=10u ng=1
XMNC VBU VBC VBE VSS sg13_lv_nmos w=16u l=10u ng=1
* Unit diode, 56 fingers of the bit unit in each of nine segments
XMUDA VBU VBU mud_1 VDD sg13_lv_pmos w=8.68u l=10u ng=56
XMUDB mud_1 VBU mud_2 VDD sg13_lv_pmos w=8.68u l=10u ng=56
XMUDC mud_2 VBU mud_3 VDD sg13_lv_pmos w=8.68u l=10u ng=56
XMUDD mud_3 VBU mud_4 VDD sg13_lv_pmos w=8.68u l=10u ng=56
XMUDE mud_4 VBU mud_5 VDD sg13_lv_pmos w=8.68u l=10u ng=56
XMUDF mud_5 VBU mud_6 VDD sg13_lv_pmos w=8.68u l=10u ng=56
XMUDG mud_6 VBU mud_7 VDD sg13_lv_pmos w=8.68u l=10u ng=56
XMUDH mud_7 VBU mud_8 VDD sg13_lv_pmos w=8.68u l=10u ng=56
XMUDI mud_8 VBU VDD VDD sg13_lv_pmos w=8.68u l=10u ng=56

* Bit array
* The unit is a 0.155u/10u finger in each of nine segments with 14 um^2 of gate, at VBU, so it
* carries a 56th of the unit diode's 1 uA (17.3 nA at tt). Bit k is one device of 2^k such
* fingers in each segment, so the array sums to 879 um^2 and every bit ratio is a finger count.
* Nine segments is the fewest that holds the unit near the reference's density at the kit's
* 0.15 um minimum width and 10 um length.
* The NMOS switch steers a bit into IX and the PMOS switch on the same bit dumps it to VSS.
* A dumped node sits near |Vtp| (0.31 to 0.54 V), below the unit's saturation edge.
* Each switch has one finger per unit, so every bit drops the same voltage. The 1u NMOS
* finger keeps the steered units saturated up to IX = 0.6 V at ss, -40 C, where a 0.3u
* finger in subthreshold cost bit 5 about 140 mV of headroom.

* Bit 0, 1 unit
XMU0A u0 VBU u0_1 VDD sg13_lv_pmos w=0.155u l=10u ng=1
XMU0B u0_1 VBU u0_2 VDD sg13_lv_pmos w=0.155u l=10u ng=1
XMU0C u0_2 VBU u0_3 VDD sg13_lv_pmos w=0.155u l=10u ng=1
XMU0D u0_3 VBU u0_4 VDD sg13_lv_pmos w=0.155u l=10u ng=1
XMU0E u0_4 VBU u0_5 VDD sg13_lv_pmos w=0.155u l=10u ng=1
XMU0F u0_5 VBU u0_6 VDD sg13_lv_pmos w=0.155u l=10u ng=1
XMU0G u0_6 VBU u0_7 VDD sg13_lv_pmos w=0.155u l=10u ng=1
XMU0H u0_7 VBU u0_8 VDD sg13_lv_pmos w=0.155u l=10u ng=1
XMU0I u0_8 VBU VDD VDD sg13_lv_pmos w=0.155u l=10u ng=1
XMS0 u0 D0 IX VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMD0 VSS D0 u0 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* Bit 1, 2 units
XMU1A u1 VBU u1_1 VDD sg13_lv_pmos w=0.31u l=10u ng=2
XMU1B u1_1 VBU u1_2 VDD sg13_lv_pmos w=0.31u l=10u ng=2
XMU1C u1_2 VBU u1_3 VDD sg13_lv_pmos w=0.31u l=10u ng=2
XMU1D u1_3 VBU u1_4 VDD sg13_lv_pmos w=0.31u l=10u ng=2
XMU1E u1_4 VBU u1_5 VDD sg13_lv_pmos w=0.31u l=10u ng=2
XMU1F u1_5 VBU u1_6 VDD sg13_lv_pmos w=0.31u l=10u ng=2
XMU1G u1_6 VBU u1_7 VDD sg13_lv_pmos w=0.31u l=10u ng=2
XMU1H u1_7 VBU u1_8 VDD sg13_lv_pmos w=0.31u l=10u ng=2
XMU1I u1_8 VBU VDD VDD sg13_lv_pmos w=0.31u l=10u ng=2
XMS1 u1 D1 IX VSS sg13_lv_nmos w=2u l=0.13u ng=2
XMD1 VSS D1 u1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=2

* Bit 2, 4 units
XMU2A u2 VBU u2_1 VDD sg13_lv_pmos w=0.62u l=10u ng=4
XMU2B u2_1 VBU u2_2 VDD sg13_lv_pmos w=0.62u l=10u ng=4
XMU2C u2_2 VBU u2_3 VDD sg13_lv_pmos w=0.62u l=10u ng=4
XMU2D u2_3 VBU u2_4 VDD sg13_lv_pmos w=0.62u l=10u ng=4
XMU2E u2_4 VBU u2_5 VDD sg13_lv_pmos w=0.62u l=10u ng=4
XMU2F u2_5 VBU u2_6 VDD sg13_lv_pmos w=0.62u l=10u ng=4
XMU2G u2_6 VBU u2_7 VDD sg13_lv_pmos w=0.62u l=10u ng=4
XMU2H u2_7 VBU u2_8 VDD sg13_lv_pmos w=0.62u l=10u ng=4
XMU2I u2_8 VBU VDD VDD sg13_lv_pmos w=0.62u l=10u ng=4
XMS2 u2 D2 IX VSS sg13_lv_nmos w=4u l=0.13u ng=4
XMD2 VSS D2 u2 VDD sg13_lv_pmos w=1.2u l=0.13u ng=4

* Bit 3, 8 units
XMU3A u3 VBU u3_1 VDD sg13_lv_pmos w=1.24u l=10u ng=8
XMU3B u3_1 VBU u3_2 VDD sg13_lv_pmos w=1.24u l=10u ng=8
XMU3C u3_2 VBU u3_3 VDD sg13_lv_pmos w=1.24u l=10u ng=8
XMU3D u3_3 VBU u3_4 VDD sg13_lv_pmos w=1.24u l=10u ng=8
XMU3E u3_4 VBU u3_5 VDD sg13_lv_pmos w=1.24u l=10u ng=8
XMU3F u3_5 VBU u3_6 VDD sg13_lv_pmos w=1.24u l=10u ng=8
XMU3G u3_6 VBU u3_7 VDD sg13_lv_pmos w=1.24u l=10u ng=8
XMU3H u3_7 VBU u3_8 VDD sg13_lv_pmos w=1.24u l=10u ng=8
XMU3I u3_8 VBU VDD VDD sg13_lv_pmos w=1.24u l=10u ng=8
XMS3 u3 D3 IX VSS sg13_lv_nmos w=8u l=0.13u ng=8
XMD3 VSS D3 u3 VDD sg13_lv_pmos w=2.4u l=0.13u ng=8

* Bit 4, 16 units
XMU4A u4 VBU u4_1 VDD sg13_lv_pmos w=2.48u l=10u ng=16
XMU4B u4_1 VBU u4_2 VDD sg13_lv_pmos w=2.48u l=10u ng=16
XMU4C u4_2 VBU u4_3 VDD sg13_lv_pmos w=2.48u l=10u ng=16
XMU4D u4_3 VBU u4_4 VDD sg13_lv_pmos w=2.48u l=10u ng=16
XMU4E u4_4 VBU u4_5 VDD sg13_lv_pmos w=2.48u l=10u ng=16
XMU4F u4_5 VBU u4_6 VDD sg13_lv_pmos w=2.48u l=10u ng=16
XMU4G u4_6 VBU u4_7 VDD sg13_lv_pmos w=2.48u l=10u ng=16
XMU4H u4_7 VBU u4_8 VDD sg13_lv_pmos w=2.48u l=10u ng=16
XMU4I u4_8 VBU VDD VDD sg13_lv_pmos w=2.48u l=10u ng=16
XMS4 u4 D4 IX VSS sg13_lv_nmos w=16u l=0.13u ng=16
XMD4 VSS D4 u4 VDD sg13_lv_pmos w=4.8u l=0.13u ng=16

* Bit 5, 32 units
XMU5A u5 VBU u5_1 VDD sg13_lv_pmos w=4.96u l=10u ng=32
XMU5B u5_1 VBU u5_2 VDD sg13_lv_pmos w=4.96u l=10u ng=32
XMU5C u5_2 VBU u5_3 VDD sg13_lv_pmos w=4.96u l=10u ng=32
XMU5D u5_3 VBU u5_4 VDD sg13_lv_pmos w=4.96u l=10u ng=32
XMU5E u5_4 VBU u5_5 VDD sg13_lv_pmos w=4.96u l=10u ng=32
XMU5F u5_5 VBU u5_6 VDD sg13_lv_pmos w=4.96u l=10u ng=32
XMU5G u5_6 VBU u5_7 VDD sg13_lv_pmos w=4.96u l=10u ng=32
XMU5H u5_7 VBU u5_8 VDD sg13_lv_pmos w=4.96u l=10u ng=32
XMU5I u5_8 VBU VDD VDD sg13_lv_pmos w=4.96u l=10u ng=32
XMS5 u5 D5 IX VSS sg13_lv_nmos w=32u l=0.13u ng=32
XMD5 VSS D5 u5 VDD sg13_lv_pmos w=9.6u l=0.13u ng=32

.ends fdsm_dac
