# pulsoft

pulsoft is a frequency delta-sigma modulator (FDSM) for the diagnostic monitor ADC of an optical
transceiver, in IHP SG13G2 on sg13_lv devices with one 1.2 V supply. It converts a 0.3 to 0.9 V monitor
voltage, seen through 10 kOhm, into a 1 MHz bitstream whose ones density falls as the input rises. Its main
figure is 46 dB SNDR in a 1 kHz band.

The input current through a resistor sets the frequency of a three-stage current-starved ring. The ring is
centred at 1.5 clocks and undersampled: a toggle flop counts one edge per ring cycle, and the register and
XOR flag every clock that holds an odd count, so the ones density is 2 - f/fclk. The ring runs from a soft
rail, a regulated PMOS drop whose setpoint droops as the control current rises, which straightens the
frequency against the current. A 6-bit PMOS DAC sets the centre frequency, and a calibration engine
searches it at power-up so that a process or temperature shift cannot carry the ring across a fold.

## Block diagram

```
 VIN --10k--[R_in]--+-- IX <-- fdsm_dac: I0 + code * Iu  <-- IREF (1 uA)
                    |                ^ D0..D5 (kit buffers)
               fdsm_gm (FVF)         |
                    | VGN            |
      +-------------+-----------+    |
      v                         v    |
 fdsm_softrail: VDD -> VRAIL   fdsm_ring (3 starved stages on VRAIL)
      regulated, droops with I        | one tap -> P -> N
                                      v
                           fdsm_ls -> RCK (0 to VDD)
                                      v
              CLK -> fdsm_count: T toggle, R1, R2, BS = R1 xor R2
                                      v
                     rtl/fdsm_cal.sv: SAR on code[5:0] at mid-scale
```

PENDING-RESULTS

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 with its XSPICE code models
and Icarus Verilog's `ivlng` library, Icarus Verilog 13, Python 3 with NumPy, and `signoff`, the project's
sign-off command. `signoff` judges every row of the specification from the project's benches. Only a run
whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
the pending list in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

```
make          # whole circuit at typical: calibrate, then convert 0.3, 0.6 and 0.9 V
make test     # Python and engine tests, then signoff run on every configuration in signoff/
```

`make sim BENCH=fold CORNER=ss_cold` runs one bench at one corner while you design.
