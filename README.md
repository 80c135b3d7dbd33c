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

## Results

The transconductor, the soft rail and the ring are drawn, and their extracted netlists (capacitance only)
replace their schematics in every bench of `signoff/fdsm.toml`. The DAC is drawn and checked on its own,
but the converter's benches keep its schematic (see Layout). The level shifter and counter are schematics
with junction areas, and the wiring between blocks is an estimate, so signoff calls these rows met on the
schematic. Every figure in the table comes from one run of `.ci/run` on a fresh clone of commit
ac0465b, with an empty `HOME`. Rows marked pending stand in `signoff/pending` with their reasons.

| Row | Limit | tt | ss_cold | ff_hot | From | Status |
|---|---|---|---|---|---|---|
| fold_code0 (clk, 16 seeds) | 1.0 to 1.5 | 1.179 to 1.214 | 1.125 to 1.157 | 1.213 to 1.253 | extracted gm, soft rail and ring | met |
| fold_code63 (clk, 16 seeds) | 1.5 to 2.0 | 1.698 to 1.740 | 1.586 to 1.626 | 1.747 to 1.793 | extracted gm, soft rail and ring | met |
| cal_clocks (clk) | at most 256 | 240 | no figure (deck stopped at 114.0 us) | 240 | extracted gm, soft rail and ring | pending |
| cal_density | 0.44 to 0.56 | 0.531 (code 33) | no figure | 0.531 (code 29) | extracted gm, soft rail and ring | pending |
| swing (clk) | 0.25 to 0.40 | 0.323 (code 35) | 0.258 (code 47) | 0.385 (code 30) | extracted gm, soft rail and ring | met |
| inl (% of span) | at most 0.25 | 0.0799 (code 35) | 0.2476 (code 47) | 0.2225 (code 30) | extracted gm, soft rail and ring | met |
| noise (uVrms, .noise estimate) | at most 100 | 599.2 (code 35) | 716.5 (code 47) | 509.4 (code 30) | extracted gm, soft rail and ring | pending |
| fvf_stability (deg), codes 0 and 63 | at least 45 | 79.1 | 78.8 | 80.3 | schematic halves of gm, extracted rail and ring | met |
| rail_stability (deg) | at least 45 | 66.7 (code 35) | 76.3 (code 47) | 68.2 (code 30) | extracted gm, soft rail and ring, running ring | met |
| startup (us) | at most 50 | 32.94 | 32.27 | 31.91 | extracted gm, soft rail and ring | met |
| power (uW) | at most 40 at tt | 21.05 |  |  | extracted gm, soft rail and ring | met |
| main_tt (density error) | at most 0.02 | 0 |  |  | extracted gm, soft rail and ring | met |
| main_corners (density error) | at most 0.02 | 0 | no figure | 0 | extracted gm, soft rail and ring | pending |
| sndr (dB, model) | at least 46 | 49.15 (code 35) | 45.12 (code 47) | 48.66 (code 30) | model from extracted gm, soft rail and ring | pending |
| model_agreement (% of swing) | at most 2 | 0.0191 | 0.0158 | 0.0440 | model against extracted gm, soft rail and ring | met |

The fold rows are also judged at ss, 1.08 V, 85 C with slow passives and at ff, 1.32 V, -40 C with fast
passives (`signoff/fdsm_fold_temp.toml`, 16 samples each, extracted gm, soft rail and ring), in the same
CI run. Code 0 gave 1.064 to 1.093 and 1.328 to 1.373 clocks, and code 63 gave 1.547 to 1.582 and 1.870
to 1.923 clocks, so both rows are met there (`SIGNOFF PASS`).

The whole-circuit deck holds reset for 64 clocks, calibrates, and then converts 0.6, 0.3 and 0.9 V for 32
clocks each, 8 clocks after each step. At tt the search goes 32, 48, 40, 36, 34, 33 and ends at code 33
after 240 clocks, and at ff_hot it ends at code 29 after 240 clocks. The densities at 0.3, 0.6 and 0.9 V
are 0.688, 0.531 and 0.375 at tt and 0.719, 0.531 and 0.344 at ff_hot, each with no counting error. At
ss_cold the deck stops with "timestep too small" at 114.0 us, about 50 clocks into the search, on a
falling ring edge, so that corner gives no whole-circuit figure (see `doc/design_notes.md` for the attempts
at this stop).

The frequency rows other than the fold rows are taken at the code that the trim search finds, given in
parentheses. The engine's own pick in the whole-circuit deck lies one or two codes lower (33 at tt and 29
at ff_hot), because it keeps a bit only when its 32-clock count exceeds 16 ones. The rail margin is the step response
of the rail's per-period average around the running ring at the trimmed code, converted by the
second-order relation. The FVF margin is the worst of codes 0 and 63 at inputs 0.3 and 0.9 V, with the
loop opened between the transconductor's schematic halves, because a drawn block cannot be opened.

### Calibration engine

The engine `rtl/fdsm_cal.sv` has three benches of its own, each run once with no process corner. The
figures below come from single `signoff sim` runs at tt on commit c57581d, the flow with an empty `HOME`.

| Row | Limit | Result | From |
|---|---|---|---|
| logic_bench (failures) | 0 | 0 of 105 checks in 15 cases | engine RTL around the real-number model |
| logic_reset (unknown outputs) | 0 | 0 in 2980 samples over 7 cases | engine RTL in Icarus |
| flow_violations | 0 | 0 | routed engine, stock OpenROAD flow |
| flow_setup_slow, flow_hold_slow (ns) | at least 0 | 797.92, 0.383 | routed engine, slow library, 5% derate |
| flow_setup_fast, flow_hold_fast (ns) | at least 0 | 799.10, 0.130 | routed engine, fast library, 5% derate |

The logic bench (`benches/logic.py`) runs the engine against `model/fdsm_model.sv` with five rings per
corner. The corner's own ring comes from `tests/cases/model/`, a stand-in for the model's fit typed from
the fold and swing rows and the trimmed codes of the CI run on commit 86845f3 (at ss_cold, the
ring frequency of the later rail margin run), with no noise because that
run gives no noise figure. Two edge rings shift the whole curve so that code 0 or code 63 sits 0.01 clock
inside 1.5 clocks, and the search must end unflagged with the density within 0.5 +/- 0.06. Two rings beyond
reach sit 0.1 clock outside, and the search must end at that code with out_of_range raised. Every case also
checks the reset state, done within 256 clocks, busy and the flag while searching, and the code and flags
held for 136 clocks after done.

| Corner | Own ring | Edge, code 0 | Edge, code 63 | Beyond, code 0 | Beyond, code 63 |
|---|---|---|---|---|---|
| tt | code 38, density 0.516 | code 0, 0.484 | code 60, 0.531 | code 0, 0.398, flagged | code 63, 0.594, flagged |
| ss_cold | code 51, 0.531 | code 0, 0.492 | code 62, 0.516 | code 0, 0.398, flagged | code 63, 0.602, flagged |
| ff_hot | code 31, 0.516 | code 0, 0.484 | code 60, 0.539 | code 0, 0.406, flagged | code 63, 0.594, flagged |

Every search took 240 clocks. With the planted fault `sar_decision_inverted` applied to a copy, the same
bench counted 24 failures: every search ran to the wrong end.

The reset test (`benches/reset_tb.sv`) holds reset with the bitstream unknown and looks at every output,
and at the co-simulation wrapper's pins, at each clock from the moment reset is asserted. Its cases are reset with the clock
stopped, a power-up search, resets during the search and after done, a pulse shorter than a clock, and a
bitstream stuck at 0 and at 1. A Python test applies a patch that leaves the ones counter out of reset, and
the reset test then counts 720 unknown samples.

The flow script (`benches/flow.py`, `flow/fdsm_cal/`) takes the engine through the kit's stock
OpenROAD flow (ihp-sg13g2, 1 MHz clock, 5% derate in the SDC) with both library corners repaired. It gives
185 cells, 2725.2 um^2 of cells in a 13517.6 um^2 die, and then times the routed database in OpenSTA at
sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C. Each corner is timed with two sets of
parasitics, and the worse slack is reported. The first is the flow's extraction scaled by 1.11 and 0.88,
the spread of the kit's max and min OpenRCX rules about their nominal. The second is the kit's max and min
rules themselves, which give 2.7 and 2.1 times the flow's capacitance on this block.

### Other figures at tt

The rows marked CI come from the run of `.ci/run` on a fresh clone of commit ac0465b (extracted gm, soft rail
and ring). The power split and the VRAIL margin come from single `signoff sim` runs of `power` and `loop` on
the schematics of an earlier commit, before the blocks were drawn, and have not been repeated since.

| Figure | Value | Run |
|---|---|---|
| Power by block: transconductor and DAC, rail and ring, shifter, counter | 5.35, 6.85, 0.08, 0.19 uW (12.5 uW in all) | `power`, earlier schematic run |
| Ring in the whole circuit at 0.3, 0.6 and 0.9 V (clk) | 1.3125, 1.4688, 1.6250 | `convert`, CI |
| Densities at 0.3, 0.6 and 0.9 V | 0.688, 0.531, 0.375 | `convert`, CI |
| Trimmed code at mid-scale | 35 | `swing`, `linearity`, CI |
| Calibrated code in the whole circuit | 33 | `convert`, CI |
| Rail average over the 32-clock windows at 0.3, 0.6 and 0.9 V | 0.8516, 0.8504, 0.8492 V | `convert` waveform, CI |
| Rail ripple from the ring's edges, peak to peak | 15.0 to 17.1 mV | `convert` waveform, CI |
| RCK rising edges per ring cycle, at 0.3, 0.6 and 0.9 V | 1.0000 each | `convert`, CI |
| Ring headroom at 0.9 V | 468 mV | `loop`, CI |
| VRAIL - V_D - abs(Vtp) | 45 mV | `loop`, earlier schematic run |
| Relative noise of the ring starvers' mean current, every control-path device | 210 ppm rms, 1 Hz to 1 kHz | `noise`, CI |

### CPU time of each bench (one corner, one core)

| Bench | CPU time | Run |
|---|---|---|
| convert (whole circuit, 427 us) | 3276 s at tt and 3055 s at ff_hot, about 7.5 s a simulated microsecond | `signoff sim` on the tree of ac0465b, machine shared |
| fold (two transients of 5.7 and 5.1 us; 16 seeds in each row) | about 73 s a seed | `signoff sim` on the tree of ac0465b, 80 seeds at five corners on eight workers, machine shared |
| trim search (six 9.7 us transients, run once a corner through the store) | about 530 s at tt | wall time in swing's run folder on 215bb66, machine shared |
| swing and linearity (trim search and one shared 11-level transient) | 977 s for the bench that ran the transient, 132 s for the one that found it in the store | `signoff sim` at tt on the tree of ac0465b, machine shared |
| noise (trim, four short transients, five operating points and the .noise runs) | 808 s at tt with its own trim search | `signoff sim` on 215bb66, before the store, machine shared |
| model (trim, 14 levels and five Icarus records, with the noise bench beside the levels) | 1304 s at tt, its noise runs found in the store | `signoff sim` on the tree of ac0465b, machine shared |
| loop (trim, .ac of the FVF loop, 42 us rail transient) | 928 s at tt with its own trim search | `signoff sim` on 215bb66, before the store, machine shared |
| startup (80 us) | 535 s at tt | `signoff sim` on 215bb66 (same deck), machine shared |
| terms (one 9.25 us transient of the front end; outside CI) | about 42 s at tt | `signoff sim` on runs/crossings.toml |
| ring_freq (fixed-current sweeps on the soft rail; outside CI) | about 8 minutes | `make crossings` |
| gm_margin (fdsm_gm.toml, eight DC sweeps) | 5 s | `signoff run` |
| ring_alone (fdsm_ring.toml, one 24 us transient of the extracted ring) | 21 s | `signoff run` |
| softrail_alone (fdsm_softrail.toml, one operating point) | 2 s | `signoff run` |
| dac_dc (one DC sweep over 64 codes and seven IX sweeps) | 252 s extracted at tt | `signoff sim` on fdsm_dac.toml |
| logic (15 model cases) | 1.8 s | `signoff sim`, no corner |
| reset (7 cases) | 1.4 s | `signoff sim`, no corner |
| flow (stock flow on two cores, then OpenSTA) | 180 s of CPU, 129 s wall | `signoff sim`, no corner, empty `HOME` |

These are CPU times of single runs with other simulations sharing the machine, so treat them as rough.
The run of `.ci/run` on a fresh clone of commit ac0465b, with an empty `HOME` on a machine with eight
cores, exited 0 after 5632 s (94 minutes) and used 461 minutes of CPU. Two scratch decks shared the machine
from its 64th minute. The fold seeds of both fold configurations held the first 13 minutes, the
whole-circuit deck then took 75 minutes of wall time at tt and 70 at ff_hot, and the droop fault's three
model runs took 19 minutes after the spec stage. The CPU is about twice the 240 minutes that a 2-core
machine allows in 120 minutes, and CI is far over the 30 minutes that the specification aims at.

### Spread by term and the crossings (schematic, outside CI)

`make crossings` ran once on the schematics (nominal seed) in 47 minutes on one core; its fold, swing and ring
results and the one miss are in `doc/design_notes.md` (Crossings). The `terms` runs and `ring_freq` at sf and
fs were added to the target after that run and were run by hand with the same commands. The `terms` deck (`benches/terms.sp`, about
42 s a corner) takes the front end at code 32 with 0.6 V behind 10 kOhm and the ring running, and splits the
ring's frequency into M2's current, the copy ratio from M2 to the ring's copy, and the charge per ring period
at that current (the ring's Q/I); V_D and the input's share of M2's current are printed beside them. The
figures in brackets are factors on the frequency relative to tt, and the ring's frequency is the product of
the three.

| Case | Ring (clk) | M2 current (uA) | Copy ratio | Charge per period (pC) | V_D (V) | Input share |
|---|---|---|---|---|---|---|
| tt | 1.4832 (1.000) | 2.929 (1.000) | 1.0027 | 1.9799 (1.000) | 0.4550 | 7.90% |
| ss_cold | 1.3909 (0.938) | 2.937 (1.003) | 1.0052 | 2.1226 (0.933) | 0.5075 | 7.40% |
| ff_hot | 1.5433 (1.041) | 2.868 (0.979) | 1.0006 | 1.8596 (1.065) | 0.3951 | 8.97% |
| sf, 27 C | 1.5197 (1.025) | 2.938 (1.003) | 1.0026 | 1.9381 (1.022) | 0.4518 | 7.90% |
| fs, 27 C | 1.4531 (0.980) | 2.922 (0.998) | 1.0028 | 2.0168 (0.982) | 0.4571 | 7.94% |
| ss, -40 C, 1.08 V, passives bcs | 1.5308 (1.032) | 3.038 (1.037) | 1.0033 | 1.9916 (0.994) | 0.4152 | 10.48% |
| ff, 85 C, 1.32 V, passives wcs | 1.2433 (0.838) | 2.788 (0.952) | 1.0027 | 2.2488 (0.880) | 0.4830 | 6.36% |
| tt at -40 C | 1.5346 (1.035) | 3.032 (1.035) | 1.0042 | 1.9839 (0.998) | 0.4556 | 8.82% |
| tt at 85 C | 1.4103 (0.951) | 2.847 (0.972) | 1.0021 | 2.0228 (0.979) | 0.4562 | 6.95% |

The ring at a fixed 3 uA on the soft rail (`ring_freq`) runs 1.6727, 1.6096, 1.6819, 1.6973 and 1.6500 clocks
at tt, ss_cold, ff_hot, sf and fs. The copy ratio holds the budget's 1.00 +/- 0.01 everywhere. The charge per
period carries most of the locked corners' spread (0.933 and 1.065), and it moves 4.1% between sf and fs, over
the architecture's 3%. At the fast, hot crossing with slow passives the ring runs 0.838 of tt, and code 63 gives
1.467 clocks, so calibration can not reach 1.5 clocks there; this miss is listed, not mended.

Mismatch beyond the fold rows: `signoff sim signoff/fdsm.toml swing --corner tt --samples 16` (extracted gm,
soft rail and ring, outside CI) gives a swing of 0.3190 to 0.3262 clocks over the 16 seeds (sigma 0.0022),
against 0.3227 at the nominal seed and 0.25 to 0.40 in the swing row, with the trim search's code moving from
37 to 43 (sigma 1.8 codes). The 17 runs took 141 minutes of CPU, about 8 minutes each. Linearity, noise and the
other rows have not been run with mismatch.

## Layout

The transconductor fdsm_gm is drawn by `layout/draw.py`, a gdstk script that takes its devices from the
kit's KLayout PCells (library SG13_dev) and places and wires them. `make layout` writes
`build/gds/fdsm_gm.gds`, and `make plots` draws the picture below from it. R_in and R4 are serpentines of
16 equal rppd segments (108.75 um and 105.2 um) with a shorted dummy at each end. M2's eight segments sit
in one row, and the devices of every stack share their diffusions. The PMOS stacks M5 and M6 share one
n-well above the NMOS, and VGN, VB1 and VBP run on Metal3 tracks at the left.

![fdsm_gm layout](doc/plots/fdsm_gm_layout.png)

`signoff run signoff/fdsm_gm.toml -j 2` judges the block on its own. Its row is M2's saturation margin,
the least of codes 0 and 63 at inputs 0.3 and 0.9 V, from the DC testbench `benches/gm_margin.sp` on the
extracted netlist. One run on commit 0b65ab5 gave the figures below and ended in `SIGNOFF OPEN`, because
the row fails at ff_hot and is on the pending list. The run took 14 s on three cores.

| Check | Result |
|---|---|
| Area | 11421 um^2 (120.1 by 95.1 um) |
| DRC (KLayout deck, one thread) | no violation, 6 s |
| LVS | 35 devices and 6 ports match, about 1 s |
| Extraction | 722 fF of wiring capacitance, about 1 s |
| m2_margin (at least 50 mV) | 62.3 mV at tt, 113.1 mV at ss_cold, 9.5 mV at ff_hot |

LVS merges the series segments and drops the shorted dummies, so the schematic keeps one device for each
resistor. Note that every segment adds its own contact heads, so the extracted R_in is 0.23% above the
schematic's (932.6 against 930.5 kOhm at tt).

The ring fdsm_ring is drawn by the same script. Its three stages are one cell placed three times the same
way round, and each contains its rail switches, starvers, timing gate and the inverter pair on its input
node, so the output taps on R0 and the dummies on R1 and R2 are identical. The nodes R0, R1 and R2 run on
Metal4 tracks of one length across the stages. Every stage takes its input from a track below and drives
its output into a track above, so each node carries the same wire whichever stage drives it, the feedback
from R2 to R0 included. A VSS track on either side of each node track keeps the three nodes' wiring equal
(17.7 to 17.8 fF each) and their coupling to one another under 0.6 fF. The copy of M2 (eight 12u/10u segments) lies in one row under the ring, and the
bias diodes and hold capacitors sit to the left of the stages. All PMOS share one n-well on VRAIL, tied
along the top edge, and VBPR and VBN run on Metal2 across the stages. The timing gate's width is the
constant `TIMING_GATE_W` in `layout/draw.py`.

![fdsm_ring layout](doc/plots/fdsm_ring_layout.png)

`signoff run signoff/fdsm_ring.toml -j 2` judges the ring on its own and ends in `SIGNOFF PASS`. Its row
is the ring frequency from `benches/ring_alone.sp`, where the rail is held at 0.8 V and VGN comes from
3 uA into a diode stand-in of M2. The deck measures two windows of five periods and prints the frequency
only when they agree within 0.1%, so a stopped or drifting ring fails the row. The window of 1.2 to
1.65 MHz covers the schematic's 1.27 to 1.61 MHz, less 2 to 3% for the layout's wiring, and leaves 4 to
5% on either side of the extracted figures for a trim of the timing gates. The run took 40 s on two cores.

| Check | Result |
|---|---|
| Area | 2751 um^2 (85.6 by 32.1 um) |
| DRC (KLayout deck, one thread) | no violation, 11 s of CPU |
| LVS | 40 devices and 5 ports match, about 1 s |
| Extraction | 228 fF of wiring capacitance, about 1 s |
| ring_f (1.2 to 1.65 MHz) | 1.566 MHz at tt, 1.509 MHz at ss_cold, 1.247 MHz at ff_hot |
| ring_f on the schematic | 1.605 MHz at tt, 1.555 MHz at ss_cold, 1.273 MHz at ff_hot |

The planted fault `tests/faults/ring_missing_contact.patch` draws the middle stage without the poly
contact of its timing gate. LVS finds that gate on a net of its own, apart from R2, and reports the fault
as caught.

The soft rail fdsm_softrail is drawn by the same script. R_D is a serpentine of 16 rppd segments of
57.5 um between two substrate ties, with a shorted dummy at each end. The sink, cascode and bias diodes
share one NMOS row above it. The four PMOS stacks on VBP sit in the VDD well, and their outputs and the
row's nets run on Metal3 tracks to the right of them. The replica follower has its own well on VRAIL. The
droop copy (twelve 0.15u/10u segments) is placed right of the follower as two rows of six on a substrate
tie of their own. The lower row starts at VSS, the upper row ends at VD, and the two are joined at the
right end. Their gate bridges are tied in poly past the left end. The compensation capacitor at X
(160u/20u in eight fingers) is drawn from the constants `CX_W`, `CX_L` and `CX_NG` and spans the whole
width of the block. It is tied on all four sides, so every finger stays within the latch-up distance of
a tie. The rail capacitor (40 by 40 um) lies over the stacks and the row, with its top plate taken to
the VRAIL track on TopMetal1.

![fdsm_softrail layout](doc/plots/fdsm_softrail_layout.png)

`signoff run signoff/fdsm_softrail.toml -j 2` judges the soft rail on its own and ends in `SIGNOFF PASS`
in 9 s. Its row is the rail's height over its set point V_D from the operating point in
`benches/softrail_alone.sp`, at 3 uA of control current and with a 7.4 uA sink for the ring's average
draw (6.8 to 9.0 uA over the corners). The window of 300 to 485 mV is the schematic's 310 to 472 mV with
about 10 mV to spare, since extraction moves the figure by less than 0.1 mV.

| Check | Result |
|---|---|
| Area | 14603 um^2 (170.1 by 85.8 um) |
| DRC (KLayout deck, one thread) | no violation, 9 s |
| LVS | 39 devices and 5 ports match, about 1 s |
| Extraction | 633 fF of wiring capacitance, about 1 s |
| rail_over_setpoint (300 to 485 mV) | 394.8 mV at tt, 471.6 mV at ss_cold, 310.1 mV at ff_hot |
| VRAIL (V_D) | 0.852 V (0.457 V) at tt, 0.975 V (0.503 V) at ss_cold, 0.720 V (0.410 V) at ff_hot |

The serpentine's contact heads raise V_D and VRAIL by about 2 mV against the schematic.

The DAC fdsm_dac is drawn by the same script as rows of unit fingers (0.155u/10u, nine in series) placed
by bit around the reference row, with the 12u/10u reference diode and I0 in the middle. The bits take their
gate from a diode of 56 rows of the same unit, which sits in a second column to the right with the copy of
the reference diode that feeds it, and the NMOS turnaround and cascode pair in one row at its foot. Its
extracted netlist holds 1071 unit fingers as separate devices, where the schematic has 63 multi-finger
ones, so the converter's benches keep the schematic DAC (see `signoff/pending`).

![fdsm_dac layout](doc/plots/fdsm_dac_layout.png)

`signoff run signoff/fdsm_dac.toml -j 4` judges the DAC on its own and ended in `SIGNOFF PASS` on commit
0b65ab5 (4.7 minutes of wall time and 12.4 minutes of CPU). Its row is the weight of bit 5 from
`benches/dac_dc.sp` on the extracted array, a step that a unit lost from the array moves by a whole LSB.

| Figure (extracted DAC, IX at 0.39 V) | tt | ss_cold | ff_hot |
|---|---|---|---|
| bit5_weight (31.5 to 32.5 LSB) | 32.0005 | 32.0007 | 32.0007 |
| I0 (uA) | 1.955 | 1.985 | 1.880 |
| LSB (nA) | 17.29 | 17.50 | 16.55 |
| Worst DNL (LSB) | 0.0011 | 0.0009 | 0.0012 |
| Least saturation margin of I0 and the bits above 0.5 V at IX (mV) | 290 | 90 | 390 |

The area is 28848 um^2 (283.2 by 101.9 um) and the wiring adds 2157 fF. DRC finds no violation, and LVS
matches 110 devices and 11 ports. The planted fault `dac_bit5_weight` is caught by LVS.

Note that the kit's Magic rules count the area of every MOS gate as poly wiring to the substrate
(87 aF/um^2), on top of the gate capacitance that the device model already holds. This gives 84 of the
109 fF of wiring on VGN in the ring (the copy of M2) and 278 of the 353 fF on X in the soft rail (the
compensation capacitor), so these figures read high.

## Second circuit

A second circuit answers the corner findings of the design review: every copy of the control current is a
count of one NMOS unit (four 4u/10u devices in series), the ring's starvers are always on and steered between
the node and a dump, each node trips the next stage through two VRAIL inverters, the soft rail regulates a
10 uA setpoint across rppd and rsil with cap_cmim at its pass gate, and the DAC is a unit-cell array. It is
kept in the history (the commit "Steered-starver ring, unit copies, regulated soft rail and unit-cell DAC,
first cut") and is not the converting design yet, because the whole circuit finds no operating point and its
front end costs about 10 s of CPU per simulated microsecond, which would put the whole-circuit deck past its
time-out. Its block figures below come from single `signoff sim` runs of its own block benches on the
schematic. None of them meets a row, because none comes from the circuit as it converts.

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| M2 current at code 0 / 32 / 63, 0.6 V (uA) | 2.379 / 2.877 / 3.331 | 2.314 / 2.778 / 3.204 | 2.430 / 2.952 / 3.431 | `gm_dc` |
| Worst M1 / M2 saturation margin over codes 0, 63 and inputs 0.3, 0.9 V (mV) | 139 / 368 | 204 / 499 | 70 / 236 | `gm_dc` |
| Worst FVF phase margin over the same four points (deg) | 76.2 | 75.2 | 77.2 | `loop_fvf` |
| DAC LSB (nA), carry step 31 to 32 (LSB) | 15.12, 0.984 | 14.13, 0.987 | 15.90, 0.967 | `gm_dc` |
| Ring copy over M2 (target 0.25) | 0.2491 | 0.2490 | 0.2484 | `ring_freq` |
| Ring Q/I on a held replica rail, relative to tt | 1.000 | 0.924 | 1.063 | `ring_freq` |
| d(ln f)/d(ln I) at a held rail | 0.942 | 0.937 | 0.949 | `ring_freq` |
| Copy-drain headroom at 1.25 times the current (mV) | 63 | 140 | -12 | `ring_freq` |
| VRAIL / V_D (V) | 0.803 / 0.420 | 0.896 / 0.441 | 0.691 / 0.385 | `loop_rail` |
| Pass-device drop at the top of the droop (V) | 0.386 | 0.173 | 0.619 | `loop_rail` |
| Rail step response: overshoot, crossover from the rise time | none, 85 kHz | none, 57 kHz | none, 90 kHz | `loop_rail` |
| Start-up from the supply ramp to 1% (us), soft rail before its last resistor trim | 30.7 | 32.4 | 34.0 | `startup` |
| Soft rail supply (uW) | 16.2 | 14.2 | 18.1 | `loop_rail` |

Its benches took, at one corner and on one core with other runs sharing the machine: `ring_freq` about
480 s, `loop_rail` about 240 s, `gm_dc` about 20 s, `loop_fvf` about 5 s, `startup` 640 to 860 s and `fold`
300 to 560 s a seed. Its whole-circuit deck ran at about 8 s of CPU per simulated microsecond over its
first 50 us at tt, once the deck was given a `.nodeset` on the reference and bias nodes and `xtrtol=2`
(scratch copies of the deck, not in this tree), which puts the full deck near 80 minutes a corner.

Its open faults are in `doc/design_notes.md` (Second circuit): no whole-circuit operating point, three times
the simulation cost, a stable DC point of the ring, 12 mV short of saturation at ff_hot, and about 34 ppm of
flicker in the shared current path against 15 ppm.

## Model

The real-number model `model/fdsm_model.sv` advances the ring's phase once a clock by f(vin, code)/fclk
plus a noise term, and a toggle, two registers and an XOR turn the phase into the bitstream exactly as the
counter does, so the ones density is 2 - f/fclk. f(vin, code) is the ring frequency interpolated between
the curve points of the block runs at the fit code, shifted by one DAC step for every code away from it.
The noise is a seeded white part and a flicker part made of six one-pole sections a decade apart (0.1 Hz to
10 kHz), which follows K/f within 0.3 dB from 1 Hz to 1 kHz. Every figure comes from a parameter file,
named by `+model=FILE`, that the model bench writes. Blank lines and lines starting with `#` are skipped,
and an unknown key, a missing value or curve points out of order stop the simulation.

| Key | Meaning |
|---|---|
| fclk_hz | clock frequency (Hz) |
| code_fit | DAC code at which the curve was taken |
| step_hz | ring frequency per DAC code (Hz) |
| point V F | one curve point, input V (V) and ring frequency F (Hz), in rising order |
| white_hz2 | white frequency noise density (Hz^2/Hz) |
| flicker_hz2 | flicker frequency noise density at 1 Hz (Hz^2/Hz) |
| seed | seed of the noise sequence |

The `model` bench (`benches/model.py`) builds the file at every corner from the front end's own runs, as the
extracted gm, soft rail and ring with the schematic DAC and shifter:

1. The trim search with the engine's rule finds the code, and the DAC step is the slope over the codes
   that the search met within 4 of it.
2. One transient steps the input through 11 fit levels (0.30 to 0.90 V in 0.06 V steps) and three check
   levels (0.33, 0.63 and 0.87 V), which lie halfway between fit points and are not part of the curve.
   Each level settles for 3 us and is measured over two ring periods.
3. The noise bench runs in a folder of its own beside the level transient, and its trim search must end at
   the same code. Where it writes an input-referred spectrum
   (`noise_spectrum.txt`), the white and flicker parts are fitted to it. Where it writes none, its 1 Hz to
   1 kHz figure is spread as a pure 1/f density of the same power, and the bench says so. Either way the
   noise is a .noise estimate, referred to the ring frequency through the curve's slope.
4. Icarus runs 2^20 clocks of a coherent -1 dBFS sine near 250 Hz about 0.6 V, and `sndr_db` is measured
   in the 1 kHz band by `fdsm/sndr.py`. Three runs of 2^17 clocks at the check levels give the model's
   frequency there, and `agree_pct` is the largest difference from the ring, as a share of the full-scale
   swing.

The SNDR measurement refuses a record with fewer than 256 bins in the band (256,000 clocks at 1 MHz),
because shorter records scatter by about 1 dB from seed to seed and read high when the tone's bins are
scaled out of the band.

### Model results

These figures come from the model bench in the run of `.ci/run` on a fresh clone of commit ac0465b, with
the extracted gm, soft rail and ring. The curve-alone lines come from the model with its noise off.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Trimmed code, DAC step (clk) | 35, 0.00830 | 47, 0.00732 | 30, 0.00855 |
| Swing, INL of the 11 fit points (extracted ring) | 0.3231 clk, 0.059% of span | 0.2581 clk, 0.275% of span | 0.3843 clk, 0.189% of span |
| agree_pct, model against extracted ring at 0.33, 0.63 and 0.87 V | 0.019% of swing | 0.016% of swing | 0.044% of swing |
| SNDR of the curve alone, 2^20 clocks, -1 dBFS at 250.8 Hz (model) | 60.53 dB | 48.11 dB | 52.43 dB |
| Noise at the input, .noise estimate, 1 Hz to 1 kHz | 599.2 uVrms | 716.5 uVrms | 509.4 uVrms |
| sndr_db with that noise (model) | 49.15 dB | 45.12 dB | 48.66 dB |

The sndr row fails at ss_cold on both the INL and the noise. The model's levels wait 3 us each and are
measured over two periods, and at ss_cold their fit points give 0.275% of span where the linearity bench,
which waits 8 us, gives 0.248%. So the model's curve at that corner carries some settling error, which
lowers its curve-alone SNDR. At tt the noise bench's spectrum fits a white part of 1.031 Hz^2/Hz and a
flicker part of 1.49e4 Hz^2/Hz at 1 Hz at the ring, through a slope of 538.5 kHz/V.

The planted fault (`tests/faults/droop_copy_open.patch`, entry `droop_copy_open`) leaves the soft rail's
droop copy unconnected in the schematic and the layout. In the CI run on ac0465b the faulted model gave a
curve-alone SNDR of 55.95, 48.29 and 51.57 dB and sndr_db of 48.39, 45.12 and 48.15 dB at tt, ss_cold and
ff_hot (codes 39, 49 and 35). It lowers the figure by 4.6 dB at tt through the curve, but the sndr row
already fails at ss_cold without the fault, so signoff reports that the fault can catch nothing, and it
stays pending.

`make long CORNER=tt` takes a transistor record of the whole converter (front end and counter) at the
trimmed code with the same sine and measures its SNDR in the 1 kHz band. Its length defaults to the
measurement's minimum of 256,000 clocks (`LONG_CLOCKS`), which at the front end's rate of several seconds
of CPU per simulated microsecond takes weeks of one core, so CI does not run it, and it has not been run.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 with its XSPICE code models
and Icarus Verilog's `ivlng` library, Icarus Verilog 13, Python 3 with its `venv` module, and `signoff`, the
project's sign-off command. `make` builds its own Python environment in `build/venv`, with the system's
packages visible, and installs NumPy, pytest and matplotlib there, so a system Python that refuses `pip`
still works. `signoff` judges every row of the specification from the project's benches. Only a run
whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
the pending list in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

```
make          # whole circuit at typical: calibrate, then convert 0.3, 0.6 and 0.9 V
make test     # Python and engine tests, then signoff run on every configuration in signoff/
```

`make sim BENCH=fold CORNER=ss_cold` runs one bench at one corner while you design, and `make crossings`
runs the shortest benches once at the crossings of the supply, temperature and passives ranges, which CI
does not run. The command benches (swing, linearity, noise, model and loop) keep each ngspice run in
`build/spicestore`, keyed by the deck and the text of what it includes, and copy a run that was already
made instead of repeating it, so the trim search runs once a corner. `make clean` empties the store. The design's failures and their fixes are in `doc/design_notes.md`, and the plan's review
findings with the tests that cover them are in `doc/design_review.rst`.

The datasheet for users of the block is `doc/datasheet.md`.
