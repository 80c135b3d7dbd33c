* Starved ring oscillator

.subckt fdsm_ring VRAIL VGN P N VSS

* Copy of the control current
* Two shared units against M2's eight, so the starvers run at a quarter of M2's current
XMUAA VBPR VGN MUA_1 VSS sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMUAB MUA_1 VGN MUA_2 VSS sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMUAC MUA_2 VGN MUA_3 VSS sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMUAD MUA_3 VGN VSS VSS sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMUBA VBPR VGN MUB_1 VSS sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMUBB MUB_1 VGN MUB_2 VSS sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMUBC MUB_2 VGN MUB_3 VSS sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMUBD MUB_3 VGN VSS VSS sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* PMOS starve diode
* One PMOS starver, so the diode-to-starver ratio is a count of equal devices
XMDPA VBPR VBPR MDP_1 VRAIL sg13_lv_pmos w=16u l=10u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMDPB MDP_1 VBPR VRAIL VRAIL sg13_lv_pmos w=16u l=10u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u

* Feed of the NMOS starve diode, one more PMOS starver
XMFPA VBN VBPR MFP_1 VRAIL sg13_lv_pmos w=16u l=10u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMFPB MFP_1 VBPR VRAIL VRAIL sg13_lv_pmos w=16u l=10u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u

* NMOS starve diode, one NMOS starver
XMDNA VBN VBN MDN_1 VSS sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMDNB MDN_1 VBN MDN_2 VSS sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMDNC MDN_2 VBN MDN_3 VSS sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMDND MDN_3 VBN VSS VSS sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* Stage 0, R0 drives R1
* Trip inverters
* The first sets the single trip voltage of both edges. Its length limits the crowbar
* current while R0 ramps through it.
XMIN0A A0 R0 VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIP0A A0 R0 VRAIL VRAIL sg13_lv_pmos w=0.6u l=0.3u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* The second drives both steering pairs with a sharp edge
XMIN0B B0 A0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMIP0B B0 A0 VRAIL VRAIL sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* Starvers, always on
* NMOS in the shared unit's geometry, 160 um^2 at gm/I near 9 for its flicker
XMSN0A SN0 VBN SN0_1 VSS sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSN0B SN0_1 VBN SN0_2 VSS sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSN0C SN0_2 VBN SN0_3 VSS sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSN0D SN0_3 VBN VSS VSS sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* PMOS 16u/20u, 320 um^2 at gm/I near 12, with a V_SG low enough to keep the unit copy saturated
XMSP0A SP0 VBPR SP0_1 VRAIL sg13_lv_pmos w=16u l=10u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMSP0B SP0_1 VBPR VRAIL VRAIL sg13_lv_pmos w=16u l=10u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
* Steering pairs
* Each pair is an NMOS and a PMOS on one gate, so on the fast edge of B0 the switch that
* leaves the node turns off near its threshold as its partner turns on.
* 4u/0.15u keeps the switch's V_GS low, which leaves the starver room to saturate
XMKN0 R1 B0 SN0 VSS sg13_lv_nmos w=4u l=0.15u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* Dump into VRAIL, 0.5 um long to keep its leakage off the ramp
XMGN0 SN0 B0 VRAIL VRAIL sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* Same size as the NMOS switch
XMKP0 R1 B0 SP0 VRAIL sg13_lv_pmos w=4u l=0.15u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* Dump into VSS
XMGP0 SP0 B0 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* Timing gate
* 4 um long like the rail's replica follower, 4.95u wide for the centre frequency
XMC0 VRAIL R1 VRAIL VRAIL sg13_lv_pmos w=4.95u l=4u ng=1 ad=1.683p as=1.683p pd=10.58u ps=10.58u
* Clamps
* Once R1 has tripped, they finish its swing to the rail, so every swing is the whole
* rail and the starver's triode tail drops out of the period. DP1 marks the trip, B0 the phase.
XMLN0A R1 DP1 LN0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMLN0B LN0 B0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMLP0A R1 DP1 LP0 VRAIL sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMLP0B LP0 B0 VRAIL VRAIL sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* Output taps, P and then N from P
XMON0A P B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMOP0A P B0 VRAIL VRAIL sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMON0B N P VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMOP0B N P VRAIL VRAIL sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Stage 1, R1 drives R2
* Trip inverters
XMIN1A A1 R1 VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIP1A A1 R1 VRAIL VRAIL sg13_lv_pmos w=0.6u l=0.3u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMIN1B B1 A1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMIP1B B1 A1 VRAIL VRAIL sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* Starvers
XMSN1A SN1 VBN SN1_1 VSS sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSN1B SN1_1 VBN SN1_2 VSS sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSN1C SN1_2 VBN SN1_3 VSS sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSN1D SN1_3 VBN VSS VSS sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSP1A SP1 VBPR SP1_1 VRAIL sg13_lv_pmos w=16u l=10u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMSP1B SP1_1 VBPR VRAIL VRAIL sg13_lv_pmos w=16u l=10u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
* Steering pairs
XMKN1 R2 B1 SN1 VSS sg13_lv_nmos w=4u l=0.15u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMGN1 SN1 B1 VRAIL VRAIL sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMKP1 R2 B1 SP1 VRAIL sg13_lv_pmos w=4u l=0.15u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMGP1 SP1 B1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* Timing gate
XMC1 VRAIL R2 VRAIL VRAIL sg13_lv_pmos w=4.95u l=4u ng=1 ad=1.683p as=1.683p pd=10.58u ps=10.58u
* Clamps
XMLN1A R2 DP2 LN1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMLN1B LN1 B1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMLP1A R2 DP2 LP1 VRAIL sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMLP1B LP1 B1 VRAIL VRAIL sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* Dummy taps, the same load as P and N
XMON1A DP1 B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMOP1A DP1 B1 VRAIL VRAIL sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMON1B DN1 DP1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMOP1B DN1 DP1 VRAIL VRAIL sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Stage 2, R2 drives R0
* Trip inverters
XMIN2A A2 R2 VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIP2A A2 R2 VRAIL VRAIL sg13_lv_pmos w=0.6u l=0.3u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMIN2B B2 A2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMIP2B B2 A2 VRAIL VRAIL sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* Starvers
XMSN2A SN2 VBN SN2_1 VSS sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSN2B SN2_1 VBN SN2_2 VSS sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSN2C SN2_2 VBN SN2_3 VSS sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSN2D SN2_3 VBN VSS VSS sg13_lv_nmos w=4u l=10u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSP2A SP2 VBPR SP2_1 VRAIL sg13_lv_pmos w=16u l=10u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMSP2B SP2_1 VBPR VRAIL VRAIL sg13_lv_pmos w=16u l=10u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
* Steering pairs
XMKN2 R0 B2 SN2 VSS sg13_lv_nmos w=4u l=0.15u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMGN2 SN2 B2 VRAIL VRAIL sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMKP2 R0 B2 SP2 VRAIL sg13_lv_pmos w=4u l=0.15u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMGP2 SP2 B2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* Timing gate
XMC2 VRAIL R0 VRAIL VRAIL sg13_lv_pmos w=4.95u l=4u ng=1 ad=1.683p as=1.683p pd=10.58u ps=10.58u
* Clamps
XMLN2A R0 P LN2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMLN2B LN2 B2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMLP2A R0 P LP2 VRAIL sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMLP2B LP2 B2 VRAIL VRAIL sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* Dummy taps, the same load as P and N
XMON2A DP2 B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMOP2A DP2 B2 VRAIL VRAIL sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMON2B DN2 DP2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMOP2B DN2 DP2 VRAIL VRAIL sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends fdsm_ring
