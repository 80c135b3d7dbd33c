# pulsoft datasheet

pulsoft is a frequency delta-sigma modulator for the diagnostic monitor ADC of an optical transceiver, in
IHP SG13G2 on sg13_lv devices with one 1.2 V supply. It converts a 0.3 to 0.9 V monitor voltage, seen
through 10 kOhm, into a 1 MHz bitstream. Its main figure is 46 dB SNDR in a 1 kHz band. The block
delivers the bitstream, and the decimation filter is not part of it.

The input current through an rppd resistor sets the control current of a three-stage current-starved
ring. The ring runs from a soft rail, a regulated PMOS drop that droops as the control current rises and
so straightens the frequency against the input. A toggle flop counts one ring edge per cycle, and two
registers and an XOR on your clock flag every clock that holds an odd count. The ring is centred at
1.5 clocks, so the ones density is 2 - f/fclk and falls as the input rises. A 6-bit PMOS DAC sets the
centre frequency, and the calibration engine searches it at power-up with the input at mid-scale, so that
a process or temperature shift cannot carry the ring across a fold.

## Pins

The analog core is the SPICE cell `fdsm_core` (`cells/fdsm_core.spice`).

| Pin | Direction | Domain | Description |
|---|---|---|---|
| VIN | input | analog | Monitor voltage, 0.3 to 0.9 V through a 10 kOhm source |
| IREF | input | analog | Reference current, 1 uA drawn from the pin to VSS by your reference |
| CLK | input | VDD logic | Sampling clock, 1 MHz |
| RST_N | input | VDD logic | Active-low reset of the toggle flop and the two registers |
| D0 to D5 | input | VDD logic | DAC code, D5 the most significant bit, from the engine's `code` through logic buffers |
| BS | output | VDD logic | Bitstream, one bit per rising edge of CLK |
| VDD | supply | | 1.2 V supply |
| VSS | supply | | Ground |

The calibration engine is the SystemVerilog module `fdsm_cal` (`rtl/fdsm_cal.sv`), placed in your
digital logic on the same clock.

| Port | Direction | Description |
|---|---|---|
| clk | input | The converter's CLK |
| rst_n | input | Asynchronous active-low reset, shared with the core's RST_N |
| bs | input | The core's BS |
| code[5:0] | output | DAC code for D0 to D5 |
| busy | output | High from reset until the search ends, while the input must sit at mid-scale |
| done | output | High once the search has ended, held until the next reset |
| out_of_range | output | Raised with done when the search ended at code 0 or 63 off centre |

Drive D0 to D5 through standard-cell buffers. In the testbenches they come from `sg13g2_buf_1` cells on
the logic supply.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply VDD | 1.08 to 1.32 V, 1.20 V nominal |
| Temperature | -40 to 85 C |
| Input VIN | 0.3 to 0.9 V, mid-scale 0.6 V |
| Source resistance | 10 kOhm |
| Clock | 1 MHz (1 ns edges through 1 kOhm in the testbenches) |
| Reference current IREF | 1 uA |
| Reset | held 64 clocks after power-up |

Every row is judged at three corners of process, supply and temperature. The fold rows are also
judged at ss, 1.08 V, 85 C and ff, 1.32 V, -40 C, where code 0 runs 1.064 to 1.093 and 1.328 to 1.373
clocks and code 63 runs 1.547 to 1.582 and 1.870 to 1.923 clocks over 16 samples (extracted, CI). Passives
follow the transistors.

| Corner | Process | VDD | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
| tt | typical | 1.20 V | 27 C | typical |
| ss_cold | slow | 1.08 V | -40 C | worst case (high R and C) |
| ff_hot | fast | 1.32 V | 85 C | best case (low R and C) |

## Characteristics

Where the From column reads "extracted", the transconductor, the soft rail and the ring are simulated
from their extracted netlists (capacitance only), while the DAC, the level shifter and the counter are
schematics with junction areas, and the wiring between blocks is an estimate. Unless the Run column says
otherwise, a figure comes from the run of `.ci/run` on a fresh clone of commit ac0465b, as in the README.

| Row | Limit | tt | ss_cold | ff_hot | From | Run | Status |
|---|---|---|---|---|---|---|---|
| fold_code0, 16 seeds (clk) | 1.0 to 1.5 | 1.179 to 1.214 | 1.125 to 1.157 | 1.213 to 1.253 | extracted | CI | met |
| fold_code63, 16 seeds (clk) | 1.5 to 2.0 | 1.698 to 1.740 | 1.586 to 1.626 | 1.747 to 1.793 | extracted | CI | met |
| cal_clocks (clk) | at most 256 | 240 | no figure (deck stopped at 114.0 us) | 240 | extracted | CI | pending |
| cal_density | 0.44 to 0.56 | 0.531 (code 33) | no figure | 0.531 (code 29) | extracted | CI | pending |
| swing (clk) | 0.25 to 0.40 | 0.323 (code 35) | 0.258 (code 47) | 0.385 (code 30) | extracted | CI | met |
| inl (% of span) | at most 0.25 | 0.080 (code 35) | 0.248 (code 47) | 0.223 (code 30) | extracted | CI | met |
| noise, .noise estimate (uVrms) | at most 100 | 599.2 (code 35) | 716.5 (code 47) | 509.4 (code 30) | extracted | CI | pending |
| sndr (dB) | at least 46 | 49.15 (code 35) | 45.12 (code 47) | 48.66 (code 30) | model | CI | pending |
| sndr_stretch (dB) | at least 56 | 49.15 | 45.12 | 48.66 | model | CI | stretch, missed |
| power (uW) | at most 40 at tt | 21.05 | | 23.07 (not judged) | extracted | CI | met |
| main_tt (density error) | at most 0.02 | 0 | | | extracted | CI | met |
| main_corners (density error) | at most 0.02 | 0 | no figure | 0 | extracted | CI | pending |
| fvf_stability (deg) | at least 45 | 79.1 | 78.8 | 80.3 | schematic halves of gm, extracted rail and ring | CI | met |
| rail_stability (deg) | at least 45 | 66.7 (code 35) | 76.3 (code 47) | 68.2 (code 30) | extracted, ring running at the trimmed code | CI | met |
| startup (us) | at most 50 | 32.94 | 32.27 | 31.91 | extracted | CI | met |
| model_agreement (% of swing) | at most 2 | 0.019 | 0.016 | 0.044 | model against extracted | CI | met |
| logic_bench (failures) | 0 | 0 of 105 checks | | | engine RTL and model | single run, c57581d | met |
| logic_reset (unknown outputs) | 0 | 0 of 2980 samples | | | engine RTL | single run, c57581d | met |
| flow_violations | 0 | 0 | | | routed engine | single run, c57581d | met |
| flow_setup_slow, flow_hold_slow (ns) | at least 0 | 797.92, 0.383 | | | routed engine, slow library | single run, c57581d | met |
| flow_setup_fast, flow_hold_fast (ns) | at least 0 | 799.10, 0.130 | | | routed engine, fast library | single run, c57581d | met |

The logic and flow rows have no process corner and are given under tt. The whole-circuit deck stops with
"timestep too small" at 114.0 us at ss_cold, during the search, so that corner has no whole-circuit
figure. At tt and ff_hot the search ends after 240 clocks (codes 33 and 29), and every 32-clock window at
0.3, 0.6 and 0.9 V counts with no error.

The fold rows are taken at the untrimmed end codes. The other frequency rows are taken at the code that
the trim search finds, given in parentheses. The FVF margin is the worst of codes 0 and 63 at inputs of
0.3 and 0.9 V, with the loop opened between the transconductor's schematic halves, because a drawn block
cannot be opened. The rail margin comes from the step response of the rail's per-period average around
the running ring at the trimmed code, converted by the second-order relation.

### Frequency against input

![Ring frequency and linearity over the corners](plots/linearity.png)

The plot shows the ring frequency at the trimmed code over the input span, and its deviation from the
best-fit line, at the three corners. It comes from the linearity testbench in the run of `.ci/run` on a
fresh clone of commit ac0465b, on the extracted transconductor, soft rail and ring.
`doc/plots/linearity.py` gathers the run tables and draws it.

| Corner | Trimmed code | Ring at 0.3 / 0.6 / 0.9 V (clk) | Swing (clk) | INL (% of span) |
|---|---|---|---|---|
| tt | 35 | 1.3299 / 1.4918 / 1.6529 | 0.323 | 0.080 |
| ss_cold | 47 | 1.3638 / 1.4938 / 1.6218 | 0.258 | 0.248 |
| ff_hot | 30 | 1.3010 / 1.4945 / 1.6856 | 0.385 | 0.223 |

The curve bows downwards at both ends of the span at every corner, and at ss_cold the margin to the limit
is 0.0024% of span.

`make datasheet-plots` draws the plot again from `doc/plots/linearity.txt`, which holds the figures above.

### Spectrum

![Model bitstream spectrum at tt](plots/spectrum.png)

The plot shows the spectrum of the model's bitstream for a -1 dBFS sine at 250.8 Hz over 2^20 clocks,
from the model bench's record at tt in the run of `.ci/run` on a fresh clone of commit ac0465b (the model
fitted to the extracted transconductor, soft rail and ring). It reads 49.15 dB SNDR in the 1 kHz band. The noise floor in the band is the noise bench's flicker estimate, and above the band the
quantization noise rises at 20 dB a decade. With its noise off, the model gives 60.53 dB from the curve
alone. `doc/plots/spectrum.py` reduces the record to `doc/plots/spectrum.txt` and draws the plot.

## Calibration and reset

The sequence after power-up is:

1. Hold RST_N and the engine's rst_n low for 64 clocks. The ring starts from the supply ramp and is within
   1% of its final frequency well inside that time (start-up row). During reset the engine drives code 32,
   so the ring settles at mid-code, with busy high and done and out_of_range low.
2. Release reset. The engine searches the code from the most significant bit down. Each of the six steps
   waits 8 clocks for the ring, the loops and the registers to settle, then counts the ones of BS over
   32 clocks. The trial bit is kept when the count is above 16 (density above 0.5, ring below 1.5 clocks),
   because a higher code raises the ring frequency.
3. After 240 clocks done rises, busy falls, and the code is final. The code and both flags hold until
   the next reset.

Keep VIN at mid-scale (0.6 V) while busy is high, because the search centres the ring at the input it
sees. The bitstream is valid for conversion once done is high.

When the search ends at code 0 or 63 and its last count is more than 2 away from 16, out_of_range rises
with done. The ring is then outside the DAC's reach (stopped, runaway or off centre), and the bitstream
must not be trusted. Apply reset again to repeat the search.

![Calibration trace at tt](plots/calibration.png)

The trace shows the whole circuit at tt from the convert run in the run of `.ci/run` on a fresh clone of
commit ac0465b (extracted transconductor, soft rail and ring, engine RTL in ngspice's d_cosim). The search
steps through codes 48, 40, 36, 34 and 33, and done rises 240 clocks after reset release with code 33 and
out_of_range low. The lower panel is the ones density over 32 clocks. It reads 0.531 at mid-scale after
calibration, then follows the input to 0.3 V and 0.9 V. `doc/plots/calibration.py` reduced the run's
waveform to one sample a clock in `doc/plots/calibration.txt`, and `make datasheet-plots` draws the plot
from that file.

## Views delivered

| View | Files | How you make it |
|---|---|---|
| Schematics | `cells/*.spice` (`fdsm_core` and its blocks) | hand-written SPICE, no build step |
| Layout | `build/gds/fdsm_gm.gds`, `fdsm_softrail.gds`, `fdsm_ring.gds`, `fdsm_dac.gds` | `make layout` runs `layout/draw.py` |
| Calibration engine RTL | `rtl/fdsm_cal.sv`, with `rtl/fdsm_cal_cosim.sv` for ngspice's d_cosim | `make build/cosim/fdsm_cal.vvp` |
| Engine flow set-up | `flow/fdsm_cal/` (configuration and SDC) | `signoff sim signoff/fdsm.toml flow` routes it into the run folder |
| Real-number model | `model/fdsm_model.sv`, parameter file written by `benches/model.py` | `signoff sim signoff/fdsm.toml model --corner C` |

The GDS files are generated and never committed. The level shifter and the counter have no layout. The
DAC is drawn and passes its own configuration (`signoff/fdsm_dac.toml`), but the converter's benches use
its schematic.

| Drawn block | Area | Size | Block row |
|---|---|---|---|
| fdsm_gm | 11421 um^2 | 120.1 by 95.1 um | m2_margin 62.3, 113.1 and 9.5 mV at tt, ss_cold and ff_hot (at least 50 mV, fails at ff_hot) |
| fdsm_ring | 2751 um^2 | 85.6 by 32.1 um | ring_f 1.566, 1.509 and 1.247 MHz (1.2 to 1.65 MHz) |
| fdsm_softrail | 14603 um^2 | 170.1 by 85.8 um | rail_over_setpoint 394.8, 471.6 and 310.1 mV (300 to 485 mV) |
| fdsm_dac | 28848 um^2 | 283.2 by 101.9 um | bit5_weight 32.0005, 32.0007 and 32.0007 LSB (31.5 to 32.5 LSB) |

Each block has no DRC violation and matches its schematic in LVS. These figures come from single
`signoff run` runs of each block's configuration, as given in the README.

![fdsm_gm layout](plots/fdsm_gm_layout.png)

![fdsm_softrail layout](plots/fdsm_softrail_layout.png)

![fdsm_ring layout](plots/fdsm_ring_layout.png)

![fdsm_dac layout](plots/fdsm_dac_layout.png)

`make plots` draws these pictures from the GDS files.

The engine routes in the kit's stock OpenROAD flow (ihp-sg13g2, 1 MHz clock, 5% derate) to 185 cells,
2725.2 um^2 of cells in a 13517.6 um^2 die, with no routing violation and positive setup and hold slack at
the slow and fast libraries (single `signoff sim` run of `flow` on commit c57581d).

The model `model/fdsm_model.sv` runs the ring as a phase accumulator with the toggle flop, the registers
and the XOR, and reads each corner's curve, DAC step and noise from a parameter file that the model
testbench fits to the front end's own runs. Its keys are listed in the README's Model section. The logic
testbench runs the engine against the same model with stand-in curves.

## What is not met

Each item below is open. All but the passives crossing are rows, cells or faults of the specification and
are printed by CI as pending; the passives crossing lies outside the corners at which the rows are judged.

| Item | Reason |
|---|---|
| cal_clocks, cal_density, main_corners | The whole-circuit deck stops with "timestep too small" at 114.0 us at ss_cold, on a falling ring edge during the search. tt and ff_hot calibrate in 240 clocks and count every window with no error. |
| noise | 509.4 to 716.5 uVrms. The ring's PMOS diode, the small switched starvers and the diode's copy set it. |
| m2_margin (fdsm_gm) | At ff_hot M2 keeps only 9.5 mV over its saturation voltage at code 63 and 0.9 V. The fix needs a PMOS follower, which only the second circuit has. |
| sndr, sndr_stretch | 45.12 dB on the model at ss_cold, where the curve alone gives 48.11 dB from the 0.248% INL and the noise estimate is 716.5 uVrms. |
| droop_copy_open (planted fault) | It lowered the model's curve-alone SNDR by 4.6 dB at tt in the CI run on ac0465b, but the sndr row already fails at ss_cold without it, so it catches nothing. |
| Passives crossing (outside the locked corners) | With fast transistors at 85 C and 1.32 V and slow passives, code 63 gives 1.484 clocks, so calibration can not reach 1.5 clocks (`fold` on `runs/crossings.toml`, schematic, nominal seed, commit 0b65ab5). The rppd corner moves R_in and R_D the same way, and the two terms add. |
| fdsm_dac layout in the converter | The extracted array's 1071 unit fingers would be separate devices in every converter deck, so the benches keep the DAC's schematic. |
