* Ring level shifter

.subckt fdsm_ls P N RCK VDD VSS

* input pair, driven from VRAIL
* Short and wide, to win against the pull-ups with the lowest rail (0.6 V)
XMN1 A P VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN2 B N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* cross-coupled pull-ups
* Minimum width and 3 um long, so that they give 1.8 uA against 18 uA of the input device at 0.6 V
* of gate drive (tt, 27 C), and still lose 1 to 2.7 at ss, -40 C
XMP1 A B VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP2 B A VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* output buffer
* Sized like the kit's buf_1 input stage, enough for one flop clock pin and a short wire.
* It inverts B, so RCK rises on the fast edge pulled down by the input device.
XMN3 RCK B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XMP3 RCK B VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
.ends
