* Bitstream counter

.subckt fdsm_count RCK CLK RST_N BS VDD VSS

* toggle flop, one state change per ring cycle
XT T TN RCK TN RST_N VDD VSS sg13g2_dfrbp_1

* clock-domain registers
XR1 R1 R1N CLK T RST_N VDD VSS sg13g2_dfrbp_1
XR2 R2 R2N CLK R1 RST_N VDD VSS sg13g2_dfrbp_1

* odd count of ring edges per clock
XX BS R1 R2 VDD VSS sg13g2_xor2_1
.ends
