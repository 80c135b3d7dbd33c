* Starved ring oscillator

.subckt fdsm_ring VRAIL VGN P N VSS

* PMOS starve bias
* Copy equal to an NMOS starver, so both edges run at the same current
XMCP VBPR VGN VSS VSS sg13_lv_nmos w=0.6u l=8u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* Diode equal to a PMOS starver, W/L 4 keeps VSG low so the copy above stays saturated
XMDP VBPR VBPR VRAIL VRAIL sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* Holds VBPR against the switches' kick at each edge
XMDC VRAIL VBPR VRAIL VRAIL sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* Stage 0, R0 to R1
* Switches at the rails, wide and short so they never limit the starved current
XMSP0 SP0 R0 VRAIL VRAIL sg13_lv_pmos w=8u l=0.15u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMSN0 SN0 R0 VSS VSS sg13_lv_nmos w=4u l=0.15u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* Starvers next to the node. They are kept small because they are cut off every cycle, and
* their channel charge (a few fC) must stay far below the node charge (0.3 pC).
XMTP0 R1 VBPR SP0 VRAIL sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMTN0 R1 VGN SN0 VSS sg13_lv_nmos w=0.6u l=8u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* Timing gate, 28 um^2 sets 1.24 clocks at code 0 with the real transconductor (ring copy 0.37 of I_c)
XMC0 VRAIL R1 VRAIL VRAIL sg13_lv_pmos w=7.1u l=4u ng=1 ad=2.414p as=2.414p pd=14.88u ps=14.88u

* Stage 1, R1 to R2
XMSP1 SP1 R1 VRAIL VRAIL sg13_lv_pmos w=8u l=0.15u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMSN1 SN1 R1 VSS VSS sg13_lv_nmos w=4u l=0.15u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMTP1 R2 VBPR SP1 VRAIL sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMTN1 R2 VGN SN1 VSS sg13_lv_nmos w=0.6u l=8u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMC1 VRAIL R2 VRAIL VRAIL sg13_lv_pmos w=7.1u l=4u ng=1 ad=2.414p as=2.414p pd=14.88u ps=14.88u

* Stage 2, R2 to R0
XMSP2 SP2 R2 VRAIL VRAIL sg13_lv_pmos w=8u l=0.15u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMSN2 SN2 R2 VSS VSS sg13_lv_nmos w=4u l=0.15u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMTP2 R0 VBPR SP2 VRAIL sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMTN2 R0 VGN SN2 VSS sg13_lv_nmos w=0.6u l=8u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMC2 VRAIL R0 VRAIL VRAIL sg13_lv_pmos w=7.1u l=4u ng=1 ad=2.414p as=2.414p pd=14.88u ps=14.88u

* Output taps from R0
* L of 0.5 um limits the crowbar current while the slow node ramps through both thresholds
XMIN0A P R0 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMIP0A P R0 VRAIL VRAIL sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIN0B N P VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMIP0B N P VRAIL VRAIL sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Dummy taps on R1 and R2
* Equal inverter pairs give every node the same load and the rail the same draw
XMIN1A DA1 R1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMIP1A DA1 R1 VRAIL VRAIL sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIN1B DB1 DA1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMIP1B DB1 DA1 VRAIL VRAIL sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIN2A DA2 R2 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMIP2A DA2 R2 VRAIL VRAIL sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIN2B DB2 DA2 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMIP2B DB2 DA2 VRAIL VRAIL sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends fdsm_ring
