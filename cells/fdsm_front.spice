* Converter front end

.subckt fdsm_front VIN IREF D0 D1 D2 D3 D4 D5 RCK VDD VSS
Xgm VIN IX VGN VBP VDD VSS fdsm_gm
Xdac IREF VBP IX D0 D1 D2 D3 D4 D5 VDD VSS fdsm_dac
Xrail VRAIL VGN VBP VDD VSS fdsm_softrail
Xring VRAIL VGN P N VSS fdsm_ring
Xls P N RCK VDD VSS fdsm_ls

* estimated wire loads between blocks
* VGN and VBP run across the array to ring and rail, about 150 um each
Cw_vgn VGN VSS 15f
Cw_vbp VBP VSS 15f
Cw_ix IX VSS 8f
Cw_vrail VRAIL VSS 12f
Cw_p P VSS 3f
Cw_n N VSS 3f
.ends
