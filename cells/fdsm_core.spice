* Converter core

.include fdsm_front.spice

.subckt fdsm_core VIN IREF CLK RST_N D0 D1 D2 D3 D4 D5 BS VDD VSS
Xfront VIN IREF D0 D1 D2 D3 D4 D5 RCK VDD VSS fdsm_front
Xcount RCK CLK RST_N BS VDD VSS fdsm_count

* estimated wire loads between blocks
Cw_rck RCK VSS 4f
.ends
