* Starved ring oscillator

.subckt fdsm_ring VRAIL VGN P N VSS

* Copy of M2
* Eight of M2's own 12u/10u segments in series, so the PMOS diode gets M2's current at every corner
XMUA VBPR VGN mu_1 VSS sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMUB mu_1 VGN mu_2 VSS sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMUC mu_2 VGN mu_3 VSS sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMUD mu_3 VGN mu_4 VSS sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMUE mu_4 VGN mu_5 VSS sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMUF mu_5 VGN mu_6 VSS sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMUG mu_6 VGN mu_7 VSS sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMUH mu_7 VGN VSS VSS sg13_lv_nmos w=12u l=10u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u

* PMOS starve bias
* Three PMOS starvers in parallel, so each starver carries a third of M2's current
XMDP VBPR VBPR VRAIL VRAIL sg13_lv_pmos w=24u l=2u ng=3
* Holds VBPR against the switches' kick at each edge
XMDC VRAIL VBPR VRAIL VRAIL sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* NMOS starve bias
* Three PMOS starvers copy VBPR into three NMOS starvers, so both edges run at the same current
XMCN VBN VBPR VRAIL VRAIL sg13_lv_pmos w=24u l=2u ng=3
XMDN VBN VBN VSS VSS sg13_lv_nmos w=1.8u l=8u ng=3
* Holds VBN the same way
XMNC VSS VBN VSS VSS sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* Stage 0, R0 to R1
* Switches at the rails, wide and short so they never limit the starved current
XMSP0 SP0 R0 VRAIL VRAIL sg13_lv_pmos w=8u l=0.15u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMSN0 SN0 R0 VSS VSS sg13_lv_nmos w=4u l=0.15u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* Starvers next to the node. They are kept small because they are cut off every cycle, and
* their channel charge (a few fC) must stay far below the node charge (0.3 pC).
XMTP0 R1 VBPR SP0 VRAIL sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMTN0 R1 VBN SN0 VSS sg13_lv_nmos w=0.6u l=8u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* Timing gate, 23.6 um^2 centres code 63 between 1.5 and 2 clocks at ss_cold and ff_hot,
* with each starver at a third of M2's current
XMC0 VRAIL R1 VRAIL VRAIL sg13_lv_pmos w=5.9u l=4u ng=1 ad=2.006p as=2.006p pd=12.48u ps=12.48u

* Stage 1, R1 to R2
XMSP1 SP1 R1 VRAIL VRAIL sg13_lv_pmos w=8u l=0.15u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMSN1 SN1 R1 VSS VSS sg13_lv_nmos w=4u l=0.15u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMTP1 R2 VBPR SP1 VRAIL sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMTN1 R2 VBN SN1 VSS sg13_lv_nmos w=0.6u l=8u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMC1 VRAIL R2 VRAIL VRAIL sg13_lv_pmos w=5.9u l=4u ng=1 ad=2.006p as=2.006p pd=12.48u ps=12.48u

* Stage 2, R2 to R0
XMSP2 SP2 R2 VRAIL VRAIL sg13_lv_pmos w=8u l=0.15u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMSN2 SN2 R2 VSS VSS sg13_lv_nmos w=4u l=0.15u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMTP2 R0 VBPR SP2 VRAIL sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMTN2 R0 VBN SN2 VSS sg13_lv_nmos w=0.6u l=8u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMC2 VRAIL R0 VRAIL VRAIL sg13_lv_pmos w=5.9u l=4u ng=1 ad=2.006p as=2.006p pd=12.48u ps=12.48u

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
