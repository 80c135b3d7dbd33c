# Design notes

Each entry is a design failure met on the way, with its cause and the fix. Figures name the run that
made them and come from the schematic unless they say otherwise.

## Transconductor and DAC

**M2 out of saturation at tt.** With M4 at 3u/40u, X sat at 0.33 V, which left M2 about 12 mV short of
saturation. M4 became 2.6u/60u, which puts X at 0.38 V and gives 45 mV of margin at tt (``gm_dc``, tt).
A longer M4 (1.5u/80u) pushed X to 0.47 V and left M1 with 35 mV across it, so the middle size was kept.

**Flicker of the plan's sizes.** The reference diode, I0 and M2 at 240 um^2 gave 38.6 ppm of control-current
noise from the transconductor and DAC alone, more than the 36 ppm allowance for every control-path device.
They were made twice as wide and twice as long (same W/L, four times the area), which gives 23.4 ppm
(.noise estimate at tt, scratch deck). M2 is now 12u by 8 x 10u (960 um^2).

**Non-monotonic DAC.** Narrow PMOS units carry up to 26% more than their width ratio, so bits 0 to 4 summed
to 514 nA against 478 nA for bit 5, a step of -2.3 LSB at 31 to 32. Each bit's width was set from a
simulation of that bit, and the carry step is now +0.72 LSB (``gm_dc``, tt).

**I0 short of its width ratio.** Gate tunnelling of about 5 pA/um^2 on the 4000 um^2 of PMOS gate on VBP
takes part of IREF, so I0 grew only half as fast as its width. I0 is sized by simulation. This is a risk at
the hot corner.

**M2 out of saturation at ff_hot.** X came from a diode stack (M3 on M4), which fell 86 mV from ss_cold to
ff_hot while M2's saturation voltage rose, so M2 was 54 mV short of saturation at code 63 and 0.9 V. X now
comes from the reference current through 850 kOhm of rppd plus the gate-source difference between M3 (a
twentieth of M1's W/L) and M1. The MOS difference rises with temperature and cancels the resistor's fall, so
X holds near 0.39 V at every corner and M2 keeps 10 mV at ff_hot (``gm_dc``). The window at ff_hot is only
about 37 mV, so M1 runs near triode at code 0 and 0.3 V there, which costs 0.08% of span in the control
current's straightness at ff_hot.

**Steering switches.** PMOS steering switches barely turn on with IX at 0.38 V, so NMOS switches steer each
unit into IX or dump it to VSS.

**Bits that could not share one array.** The first cut's bits were stacks of narrow devices of different
widths, set one by one by simulation, so no common-centroid array could hold them and the carry step
moved from +0.72 LSB at tt to +0.26 LSB at ff_hot. Every bit is now 2^k fingers of one 0.155u/10u unit in
each of nine segments, and I0 is two fingers of the reference's 12u/10u unit in each of eight segments.
The worst step error is 0.003 LSB at the corners and 0.077 LSB over 16 seeds at tt (``dac_dc``).

**Steering switch headroom at ss_cold.** With one 0.3u/0.13u NMOS switch a bit, the switch ran in
subthreshold with IX near 0.5 V at ss_cold, and bit 5 lost 1% of its current at IX = 0.458 V. Each switch
now has one 1u finger per unit, so every bit drops the same voltage, and all bits hold 99% of their current
up to IX = 0.596 V there (``dac_dc``, ss_cold).

**Loop could not be opened.** The FVF loop closes inside the cell, so the cell was split into a follower
half and a shunt half, and the loop bench opens it between them.

## Ring

**Large starvers (second review, case 1).** Starvers sized for the flicker budget (about 1000 um^2: NMOS
9u/120u, PMOS 45u/22.5u) are cut off by the rail switches every cycle. On a fixed 0.8 V rail at tt the period
became 8.99 us instead of 0.659 us, and the nodes were kicked 0.11 V above the rail. The starvers were made
small (4.8 and 16 um^2), with a channel charge of 6 to 13 fC against about 0.3 pC per node. The noise
budget is then open, as the noise row shows.

**Starve copy in triode.** A PMOS diode at 0.64 V of VSG left the NMOS copy that feeds it in triode (VBPR at
0.08 V), and the ring barely followed the current. The PMOS diode and starvers were raised to W/L 4, which
puts VBPR at 0.39 V at tt.

**Narrow-width mirror error.** A PMOS starver of W 1u against a diode of W 2u mirrored 1:3 instead of 1:2.
The diode and the starvers are now identical devices.

**Fixed delay from the switches.** Switches of 0.5u/0.5u gave a fixed delay t0 of 35% of the period on a
0.72 V rail. They are now 8u/0.15u (PMOS) and 4u/0.15u (NMOS), which brought t0 to 18% on 0.72 V and 4.8%
on 0.80 V.

**Rail raised to 0.82 V.** With the plan's 0.72 V rail t0 stayed at 18% of the period, far beyond what the
droop can cancel. V_D was raised to 0.42 V, which puts VRAIL at about 0.82 V at tt, 0.69 V at ff_hot and
0.94 V at ss_cold (``ring_freq``). This moves the plan's operating point.

**Copy stack made corner linearity worse.** Feeding the ring from a copy with M2's geometry and a second
PMOS copy into an NMOS starver diode gave INL of 0.50% at ss_cold and 1.64% at ff_hot, because the copy stack
left saturation by 80 mV at ff_hot. It was reverted. More droop at ff_hot made INL worse for the same reason.

**Early measurement window.** Measuring from the third ring cycle gave 450 to 1300 ppm of drift and a false
INL, so the frequency benches measure after the rail and loops have settled.

## Soft rail

**Plain follower leaves saturation at ff_hot (second review, case 2).** At ff, 85 C, 1.32 V a plain PMOS
flipped voltage follower kept only 27 mV across the follower (its saturation voltage was 264 mV), and VRAIL
rose to 0.921 V instead of 0.685 V (DC operating point at ff_hot). The follower's drain is now folded through
an NMOS cascode into the pass gate X, which keeps 0.42 V across the follower and lets X sit 0.27 V above
VRAIL. At ss_cold the plain follower worked too.

**Bits that could not share one array.** The first cut's bits were stacks of narrow devices of different
widths, set one by one by simulation, so no common-centroid array could hold them and the carry step
moved from +0.72 LSB at tt to +0.26 LSB at ff_hot. Every bit is now 2^k fingers of one 0.155u/10u unit in
each of nine segments, and I0 is two fingers of the reference's 12u/10u unit in each of eight segments.
The worst step error is 0.003 LSB at the corners and 0.077 LSB over 16 seeds at tt (``dac_dc``).

**Steering switch headroom at ss_cold.** With one 0.3u/0.13u NMOS switch a bit, the switch ran in
subthreshold with IX near 0.5 V at ss_cold, and bit 5 lost 1% of its current at IX = 0.458 V. Each switch
now has one 1u finger per unit, so every bit drops the same voltage, and all bits hold 99% of their current
up to IX = 0.596 V there (``dac_dc``, ss_cold).

**Loop could not be opened.** The rail loop closes inside the cell, so the soft rail was split into a
control half and a pass half, and the loop bench opens it at X.

## Benches

**Results lost between analyses.** A ``let`` vector made in one analysis's plot is gone after the next
``tran``, so the fold bench printed nothing for code 0. Each result is now printed as soon as it is made.

**Extracted DAC crawling to each operating point.** On the extracted DAC (567 unit fingers, one floating
metal piece that the extraction ties down through 1e15 Ohm) Newton crept towards each point at several
hundred iterations and fell back to gmin stepping at nearly every code, so `dac_dc` took more than 30
minutes a corner and timed out in CI. The bench now steps the code in one DC sweep of a decoded code
source and sets `rshunt=1e12`, a 1 pA/V leak at every node, which is under 1e-4 LSB on the smallest
source. One IX sweep of 11 points then took 4163 Newton iterations in all where it had taken 11377, and
the whole bench ran in 620 s of CPU at tt (standalone ngspice on the run folder's deck), with bit 5 at
32.0005 LSB and I0 at 1.9583 uA against 1.9594 uA on the schematic.

**Whole-circuit deck stopping at reset release.** At ss_cold the deck stopped with "timestep too small"
0.4 ns into the reset release, whose source rose in 1 ns through 1 kOhm. With a 20 ns or a 100 ns edge,
two scratch copies of the ss_cold deck (to 70 us, 457 s and 449 s of CPU) ran through the release and six
clocks beyond it, so the deck now releases reset in 20 ns, a normal edge for a host's reset line. The full deck then stopped again
at 183.5 us at ss_cold, on a falling ring edge during the search (1430 s of CPU). Three scratch copies to
260 us were tried: xtrtol=2 stopped at 209 us, and rshunt=1e12, a 1 pA/V leak from every node that also
ties down the 54 floating metal pieces of the extracted blocks, ran through in 1939 s with the same search
codes (32, 48, 56, 52, 54). The deck now takes rshunt=1e12. In the CI run on ba309ea the full deck then ran
through the search at ss_cold (done after 240 clocks at code 52) and stopped again at 393.7 us, 82 clocks
into the mid-scale window, so that corner is still open. tt and ff_hot ran to the end with the same
figures as before. With the shorter deck (64-clock mid-scale window, see "CI past its two hours") the
ss_cold run is the same up to 376 us and then stops at 400.5 us, 8 clocks into the 0.3 V window, after a
mid-scale window of 33 ones in 64 clocks with no counting error.

**Fold code 63 run without its settings.** `reset` in the fold deck's control block drops the options set
before it, so the code 63 transient ran at the header's reltol of 1e-4 without KLU and took twice as long
as the code 0 one (144 s of CPU a seed at ss_cold in all, standalone ngspice on a run folder's deck). The
deck now sets its options again after `reset`, and the seed takes 82 s, with code 63 at 1.54024 clocks
against 1.54060 with the tight settings.

**CI past its two hours.** The CI run on ba309ea did not finish within two hours. Its fold runs held all
eight workers for the first 17.6 minutes, the whole-circuit deck then took 85 minutes at tt, and the
droop fault's three model runs came after that. An 84 us copy of the tt deck (reset and 20 us of the
search, standalone ngspice) took 523 s of CPU: 1000 timepoints a microsecond, 43% of them in bursts of 50
to 90 steps shorter than 100 ps at each clock and RCK edge, and nine tenths of the time in device
evaluation. Looser settings stopped the full deck with "timestep too small" at a random point:

| Deck settings | 84 us at tt | Full deck |
|---|---|---|
| reltol=1e-3, xtrtol=3 (kept) | 523 s | tt and ff_hot finish, ss_cold stops at 393.7 us |
| xtrtol=5 | 441 s | not run |
| reltol=2e-3 | 395 s | stops at 294.9 us (tt) and 71.8 us (ss_cold) |
| reltol=2e-3, xtrtol=5 | stops at 65.05 us | |
| xtrtol=7, with reltol of 1e-3 or 2e-3 | 197 s (2e-3) | stops between 5.0 and 108.4 us at every corner |
| gmin=1e-12 | | stops at 188.2 us (ss_cold) |
| abstol=1e-10 | | stops at 104.6 us (ss_cold) |

An ideal resistor in place of every rppd (a diagnostic copy only) still stopped at 72.7 us at ss_cold and
92.9 us at tt, so the kit resistor's model is not the cause. The deck therefore keeps its settings, and
the time was taken out elsewhere:
- The mid-scale window is 64 clocks instead of 128, and the deck ends at 537 us instead of 601 us.
  64 clocks resolve the calibrated density to 1/64, well inside the 0.06 of the cal_density row.
- The front-end decks (levels, the noise bench's ring cases, start-up and the rail loop) use KLU, which
  took a trim deck from 64 s to 48 s. The noise bench's ring cases settle for 6 us and count 6 periods
  instead of 10 and 10, which left the tt figure at 599.6 uVrms.
- The model bench measures each level over two periods instead of four.
- `dac_dc` uses KLU and sweeps IX in 5 mV steps, which took it from 620 s to 253 s at tt on the extracted
  array.
- The fold deck keeps its settings for code 63 (see above).

**CI past its two hours again.** The CI run on 215bb66 did not finish within two hours. Single `signoff
sim` runs at tt on that tree, with eight to ten runs sharing the machine, took 731 s of CPU for swing,
1546 s for linearity, 808 s for noise, 1570 s for model, 928 s for loop and 535 s for startup. The trim
search alone took about 8 minutes, and each of the five command benches repeated it at every corner. The
fold seeds (80 with the crossings' configuration) took about 85 s each, the whole-circuit deck about 7 s
of CPU a simulated microsecond, and the droop fault's three model runs (31 minutes each) came after the
spec stage. The time was taken out as follows:
- The command benches run ngspice through a store keyed by the deck, the text of every file that it
  includes (comment lines dropped, because signoff names the bench in its netlist's first line), the init
  file and the simulator (`fdsm/spicerun.py`). A deck that has already run to a clean exit is not run
  again, and its output and the files that it wrote are copied into the bench's folder, with a line that
  says so. A run in progress holds a lock, so a second bench with the same deck waits for it. The trim
  search then runs once a corner, the model bench's noise estimate is the noise bench's own run, and the
  swing bench takes the ends of the linearity bench's 11-level transient instead of a two-level one of its
  own.
- The model bench starts the noise bench beside its level transient, so the fault run waits for the
  longer of the two instead of their sum.
- The fold deck measures two single periods from 2.5 us (code 0) and 2.8 us (code 63) instead of two pairs
  from 4 and 3 us, and ends at 5.7 and 5.1 us instead of 9.25 and 6.75 us. Up to the new ends the
  transient is the one that the old deck ran, since the maximum step is the 20 ns print step in both. Over
  the 80 seeds of both configurations the two periods agreed within 4.9e-4 (ff_hot, code 63), and the
  rows' ranges moved by at most 0.001 clock. chgtol=1e-15 took a third fewer timepoints but stopped one
  ff_cold sample at IREF, so the deck keeps 1e-16.
- The whole-circuit deck counts 32 clocks at each level instead of 64, 8 us after each step, and ends at
  427 us instead of 537 us. One miscount in 32 clocks already exceeds the density error limit of 0.02,
  where one in 64 did not, and 32 clocks resolve the calibrated density to 1/32, inside the 0.06 of the
  cal_density row. chgtol=1e-15 in that deck stopped it with "timestep too small" just after reset release
  (84.2 us at tt, 64.9 us at ss_cold), where the kit's flops start to toggle, so it keeps 1e-16.

With the 427 us deck the tt run reaches its end (code 33 after 240 clocks, 21.05 uW at mid-scale, no
counting error), and ss_cold still stops at 114.0 us, on a falling edge of the ring tap P while the level
shifter switches. The shifter's internal nodes A and B carry no estimated wire load, unlike every net
between blocks. A scratch copy of the ss_cold deck with 1 fF on each (standalone ngspice, 3534 s of CPU)
ran to the end: code 46 after 240 clocks, densities 0.625, 0.500 and 0.375 at 0.3, 0.6 and 0.9 V with no
counting error, and 19.27 uW. Scratch copies at tt and ff_hot with the same loads also ran to the end,
with the same codes and densities as without them (33 and 29, 21.06 and 23.09 uW). The change is not in
the cell yet, because it moves every front-end bench and the frequency rows have not been run with it.

## Level shifter, counter and engine

**Kit flops stall the transient.** Every deck with the kit's flops stopped at a random time with "timestep
too small", even with RCK from an ideal source. Other solvers, integration methods, smaller steps, node
capacitance and rshunt did not help. A charge tolerance of 1e-16 (``chgtol``) does, and every bench with
flops sets it.

**Engine clocked by the bitstream.** ngspice's Icarus bridge maps the first node of each list to the top bit
of the packed port. With the lists written LSB first, the engine took ``bs`` as its clock and never ran.
The lists are now written MSB first.

**Engine clocked twice per edge.** With ``in_low`` below ``in_high`` an input between the two thresholds
reads as unknown, and 0 to X to 1 counts as two rising edges in Verilog, so the engine ran at twice the
clock (``cal_clocks`` 120). Both thresholds are now VDD/2.

**Shifter too weak at ss, -40 C.** Pull-ups 1 um long lost to the input devices by only 3.5:1 at tt and won
at ss, -40 C (0.94:1) with 0.6 V of gate drive. They are now 3 um long.

## Whole front end

**Ring 13% slow with the real transconductor.** The ring was tuned against a diode-connected stand-in for
M2 and gave 1.234 clocks at code 0 there, but 1.076 clocks behind the real transconductor (``fold``, tt).
The starver copy carries 0.91 uA against 2.45 uA in M2, a ratio of 0.37 rather than the 0.43 of the stand-in,
because M2 is a stack of eight 10 um devices and the starver one 8 um device. The timing gates were cut from
8.5u to 7.1u wide, which gives 1.237 clocks at code 0 (scratch run of the front end, tt).

## Noise

**Noise four to five times the limit.** The noise bench gives 454 uVrms at tt, 519 at ss_cold and 396 at
ff_hot against 100 (``noise``, code 32, .noise estimate). More than half of the noise power comes from the
ring's PMOS starve diode (16 um^2), then the PMOS starvers and the NMOS copy that feeds the diode. These
are the small devices that the switching-charge limit forced on the ring. The fix is a ring whose
noise-critical area sits in always-on devices with steady drains, with small switched devices; it is not
built yet, so the noise row stays open.

## Loops

**Rail margin measured on a ring at its trip points.** An .ac analysis linearises the ring at its DC point,
where every stage sits at its trip point and draws 6.6 uA with 31 uS of conductance from the rail (tt). A
running ring averages 2.8 uA and 5.6 uS. The extra conductance damps the rail pole, so the loop bench's
65.6 degrees at tt is optimistic. With the running-average conductance in place of the ring (a scratch
analysis, not a bench) the margin falls to 26 degrees, and to 1.4 degrees with a pure current sink. The
start-up and whole-circuit transients show a steady rail with the ring running, so the loop is not seen to
ring, but the row is met only by the bench's DC-ring figure. More compensation at X, and a loop bench that
injects into the running ring, are the next steps.

**No operating point at ss_cold.** At ss, -40 C, 1.08 V gmin and source stepping failed, and the transient
operating point put VRAIL at 9 mV and V_D at 0.13 V, so the loop bench had no figure there. The soft rail
had no bleed, so a rail with the pass device off had no defined current. A 0.2 uA bleed from the reference
was added, and the loop bench now finds VRAIL at 0.957 V at ss_cold, with 72.5 degrees for the FVF loop and
65.1 degrees for the rail loop (``loop``, ss_cold). The ring moved by 0.01% at tt.

## Crossings

**Ring stops or sticks at the passives crossings.** With slow transistors and fast passives (ss, -40 C,
1.08 V, rppd and MIM bcs) the ring runs at 1.033 clocks at code 0 and 1.039 at code 63, so the DAC has lost
its grip on the frequency. With fast transistors and slow passives (ff, 85 C, 1.32 V, wcs) the front end
gives no RCK edge at either code (``make crossings``, fold bench). These cases are open and belong to the
corner work.

**Frequency over temperature.** At tt and a fixed code the ring runs at 1.116, 1.237 and 1.278 clocks at
-40, 27 and 85 C (code 0), a 14.5% spread, where the plan's replica follower was meant to cancel the
threshold term. The supply term is small: 1.2388, 1.2368 and 1.2361 clocks at 1.08, 1.20 and 1.32 V.

**Trim search stops at the corners.** The swing and linearity benches share a trim search whose ring
measurement (eight periods after 6 us, relative tolerance 1e-3) finds too few RCK edges at one code at
ff_hot, and whose ngspice run stops at code 62 at ss_cold. Both rows stay open until the search is made
robust with the corner work.

**Whole-circuit deck too slow.** The first convert run stopped at signoff's 30-minute limit, at about
10 s of CPU per simulated microsecond. XSPICE cuts the truncation tolerance to 1 when code models are
present. Setting ``xtrtol=4`` with ``abstol=1e-11`` and ``vntol=1e-5`` brought it to about 5.2 s per
microsecond, and the bench's limit was raised to 100 minutes. A larger ``tmax`` did not help, and a
relative tolerance of 2e-3 stopped the run. The deck still takes about three times the plan's 15 minutes
of one core per corner, so CI runs for about an hour.

**Timestep too small.** Decks with a relative tolerance of 1e-3 stopped with "timestep too small" at
ss_cold and at 1.08 V (trouble at IREF or inside the M2 stack). The frequency and start-up benches keep
1e-4. The whole-circuit deck needs 1e-3 to stay within its run time, and at ss_cold it stops soon after reset release (65 us in the last run).

**Crossings on the converting circuit.** The entries above are from the first circuit before its corner
repairs. `make crossings` was run once more on the converting circuit's schematics (the nominal seed, outside
CI), and the `terms` deck and `ring_freq` at sf and fs were run by hand with the same commands before they
were added to the target. The fold bench gives, at codes 0 and 63:

| Case | code 0 (clk) | code 63 (clk) |
|---|---|---|
| tt | 1.2385 | 1.7189 |
| ss_cold | 1.1797 | 1.5903 |
| ff_hot | 1.2702 | 1.8035 |
| ss, -40 C, 1.08 V, rppd and MIM bcs | 1.3221 | 1.7266 |
| ff, 85 C, 1.32 V, rppd and MIM wcs | 1.0169 | **1.4671** |
| tt at -40 / 85 C | 1.2752 / 1.1821 | 1.7796 / 1.6328 |
| tt at 1.08 / 1.32 V | 1.2394 / 1.2374 | 1.7203 / 1.7179 |

One case misses: with fast transistors, hot, and slow passives, code 63 runs at 1.467 clocks, so the
engine can not bring the ring up to 1.5 clocks and ends at code 63, 2.2% short. The `terms` deck splits the
cause (code 32, 0.6 V behind 10 kOhm, ring running): M2 carries 0.952 of its tt current, because the wcs
rppd of R_in cuts the input's share from 7.90% to 6.36%, and the charge per ring period is 1.136 times tt's,
because the wcs rppd of R_D raises V_D to 1.061 of tt and the rail with it. The two terms add in the same
direction, and the ring runs 0.838 of tt. At the other passives crossing (ss, cold, bcs) the same terms
cancel (1.032 of tt). Not mended: the fix is the budget's own, a V_D that does not follow the rppd corner
(part of R_D in rsil or a MOS overdrive), with a wider DAC span; it stays open with the corner work. The
swing bench at that crossing trims to code 63 and gives 0.275 clocks (0.25 to 0.40 in the swing row); at the
other passives crossing it trims to code 27 and gives 0.326 clocks.

**Spread by term.** The ring at a fixed 3 uA on the soft rail (`ring_freq`, its centre level) runs 1.6727,
1.6096, 1.6819, 1.6973 and 1.6500 clocks at tt, ss_cold, ff_hot, sf and fs, so sf and fs are 2.9% apart. In
the running front end (`terms`) the charge per ring period moves 4.1% between sf and fs (1.9381 and 2.0168
pC), more than the 3% at which the architecture says the ring still trips on a switch. The two benches differ
in the ring's current (2.95 and 2.93 uA against 3 uA) and in the load on P and N (the level shifter itself
against two stand-in gates); which of these adds the 1.2% was not isolated. Not mended; the locked corners
hold (fold rows met), and the steered-starver ring of the second circuit, which trips through VRAIL inverters,
is the design's answer to it. The copy ratio from M2 to the ring's copy stays between 1.0006 and 1.0052 at
every corner and crossing, inside the budget's 1.00 +/- 0.01.

**Fold at slow silicon hot and fast silicon cold.** The locked corners pair slow silicon with cold and fast
with hot, where process and temperature partly cancel. At the two other pairings code 63 ran 1.436 to 1.478
clocks at ss, 1.08 V, 85 C with wcs passives and 1.945 to 2.008 clocks at ff, 1.32 V, -40 C with bcs
passives, over 16 samples each (`signoff run signoff/fdsm_fold_temp.toml` on 5683935, extracted core). A DC
operating point of the front end at code 63 and 0.6 V (scratch deck, schematic) split M2's current by source.
The DAC's bit units gave 0.835 uA at ss_hot and 1.228 uA at ff_cold against 0.970 uA at tt, I0 moved by
1.5 to 3.7%, and the input's share by 0.15 to 0.33 uA. The units were 0.155 um fingers taking their gate
from the 12 um reference diode, and the narrow device's current per square moves against the wide one with
temperature and process (-15% at tt from -40 to 85 C, code 32). The lever that the plan names for the
temperature term, V_D's temperature coefficient or the replica's density, was not used, because it moves
the charge per period. At the calibrated code the swing follows 1/(R_in Q) and the INL at ss_cold follows
the swing, and the swing (0.258) and INL (0.249%) at ss_cold sit within 4% of their limits.

The bits now take their gate (VBU) from a diode of 56 of their own units, fed with an exact copy of IREF
(the reference diode's 12u/10u finger) through an NMOS turnaround, and the units carry 16.1 to 17.5 nA at the
five corners where they carried 13.2 to 19.5 nA. Three steps failed on the way:
- A turnaround of four 4u/10u NMOS in series ran 7% low at ss_hot, where VBU sits at 0.21 V, under the
  copy's saturation voltage. At W/L 0.4 it ran 1.1% low there and 4% high at 1.32 V, where VBU sits 0.4 V
  above the diode. A cascode pair now holds the copy's drain at the diode's (1.000 at tt, ff_hot and
  ff_cold, 0.984 at ss_hot).
- The DAC's larger current at code 63 took M2's margin at ff_hot (code 63, 0.9 V) from 7.92 mV to 4.64 mV
  with 57 units in the diode (`gm_margin`, extracted gm, same tree), against a listed miss that may not
  worsen by more than a tenth. With the cascode, 59 units kept 7.23 mV but left code 63 at 1.547 clocks at
  ss_hot, the nominal sample. R4 went from 850 to 867 kOhm, which lifts VX by 4 mV at every corner, so 56
  units keep 9.47 mV at ff_hot. M1 gives up the same 4 mV, and the control current's INL at code 32 and
  ff_hot rose from 0.084% to 0.093% of span (`gm_dc`, schematic).
- The fold deck's operating point at code 63, with R0 held low, failed gmin and source stepping at ff_cold
  for mismatch sample 12, and the transient operating point left the front end still settling in the
  window. A leak of 1 pA/V from every node (rshunt=1e12) lets it converge and leaves the other samples'
  figures unchanged to five digits.

With the DAC on its own unit, `signoff sim` of `fold` over 16 samples gave code 63 at 1.547 to 1.581 clocks at
ss_hot, 1.870 to 1.923 at ff_cold, 1.585 to 1.626 at ss_cold, 1.698 to 1.740 at tt and 1.747 to 1.793 at
ff_hot, and code 0 at 1.064 to 1.373 clocks over all five (extracted gm, soft rail and ring). At the
passives crossings (`runs/crossings.toml`, schematic, nominal seed) code 63 runs 1.7916 clocks with ss
transistors and bcs passives and 1.4836 with ff transistors and wcs passives, which stays 1.1% short of
1.5 clocks. At ss_cold the swing is 0.2580 clock and the INL 0.2476% of span at code 47, and the noise
estimate is 716.5 uVrms (single `signoff sim` runs, extracted). The unit bias adds 2 uA to the supply.

In the run of `.ci/run` on a fresh clone of 75d6732 the crossings configuration passed with the same
figures, and the locked fold rows gave code 63 at 1.698 to 1.740, 1.585 to 1.626 and 1.747 to 1.793 clocks
at tt, ss_cold and ff_hot. The trimmed codes moved from 39, 55 and 31 to 35, 47 and 30. The INL at ff_hot
rose from 0.1945% to 0.2225% of span (tt 0.0799%, ss_cold 0.2476%), still inside 0.25%; the control
current's INL rose with R4 in the same direction (above), which is the likely cause, though no run split
the two. The swing stayed 0.258 clock at
ss_cold, the noise estimate 716.5 uVrms and the model's SNDR 45.12 dB there, within a tenth of their
earlier figures.

The same run stopped the whole-circuit deck at tt with "timestep too small" at 477.5 us, 6 clocks into
the 0.9 V window, where it ran to the end before, so main_tt and power lost their tt figures and stand in
`signoff/pending`. The stop came at a rising clock edge; the step was cut by eight at each try until it
fell to an eighth of the least step (1.25e-20 s), and ngspice named no node. At ss_cold the deck stopped
at 114.0 us on a falling ring edge during the search, where it stopped at 400.5 us before. The waveform
up to the stop at tt is sound: the search ends after 240 clocks at code 33 and the 0.6 and 0.3 V windows
count 33 and 44 ones in 64 with no error. A copy of the tt deck with itl4=100, so that a timepoint may take
100 Newton iterations instead of 10, stopped at the same 477.5 us with the same 381869 timepoints (86 min
of CPU, standalone ngspice on the CI run folder's deck), so the iteration limit is not the cause, and the
deck keeps its settings. The rows stay pending.

**Fault build racing on the kit's temporary file.** The CI run on fb5f4b2 (183.6 minutes of wall time, two
CI runs sharing the machine for its first 50 minutes) failed because the fault `ring_missing_contact` could
not draw fdsm_gm: the kit's PCell library writes `pnpMPA_code_pre.py` under a fixed name in the temporary
folder and deletes it, and another configuration's fault build had deleted it first. `layout/draw.py` now
gives each run its own temporary folder. This change has not yet been through a CI run.

## Corners on the first circuit

The first circuit's ring, rail and DAC were repaired in place after the second circuit failed to convert.
Figures here are from single `signoff sim` runs of the named bench on the schematic, at the nominal seed.

**Ring copy paired unlike devices.** The NMOS starvers took VGN directly and a 0.6u/8u copy fed the PMOS
diode, so the copy moved to 0.82 and 1.15 of its tt value at ss_cold and ff_hot and code 0 ran 0.90 to 1.52
clocks over the corners. Eight of M2's own 12u/10u segments now feed a PMOS diode of three PMOS starvers,
whose copy (three more) feeds an NMOS diode of three NMOS starvers, so every step of the copy pairs equal
devices. With 6.1u timing gates the fold gave 1.266/1.778, 1.171/1.602 and 1.307/1.840 clocks at tt,
ss_cold and ff_hot (`fold`), a code 0 spread of 1.116 against 1.68 before. The copy and its second diode
draw about 6 uA more from the rail.

**Copy headroom at ff_hot.** The same arrangement was tried earlier and reverted (see Ring). It still has the
fault: at ff_hot, code 63 and 0.9 V the copy's drain (VBPR) sits at 0.343 V against VX at 0.395 V, M2 itself
is 58 mV short of saturation, and the copy carries 0.974 of M2's current (scratch operating point). The
droop, which lowers VRAIL and VBPR as the current rises, makes it worse, so the droop was cut instead of the
copy (next entry). M2's margin at ff_hot is the open row `fdsm_gm:spec:m2_margin`.

**Droop bent the curve down at the corners.** With the droop copy at 1, 0.5 and 0.25 of its first size, the
bow of f over 0.3 to 0.9 V (f(0.3) + f(0.9) - 2 f(0.6), share of the swing) was -0.66, -0.47 and -0.31% at
ff_hot (code 22), -0.95, -0.79 and -0.78% at ss_cold (codes 46 to 48), and +0.04 and -0.12% at tt (code 28,
1 and 0.5 only), from a scratch five-level copy of the linearity bench. More droop helps only at tt, so the
droop copy is now twelve 0.15u/10u devices in series, a quarter of its first W/L. `linearity` then gave
0.103% at tt (code 38) and 0.234% at ff_hot (code 33), on the circuit before the unit-cell DAC.

**Swing off centre.** With the copy fixed, calibration takes more control current at ss_cold, and the swing
measured 0.248 clock at ss_cold (code 48) against 0.366 at ff_hot (code 33), outside the 0.25 minimum. R_in
was cut from 1832 to 1740 um of rppd to centre it.

**Rail margin with the running ring.** The .ac figure came from a ring parked at its trip points. A 40 nA
step into X with the ring running (`loop_rail`) overshot by 27% with 6 pF at X, which the second-order
relation turns into 41.6 degrees at tt. With the MOS capacitor at X grown to 160u/20u (about 24 pF) the bench
gives 66.7, 72.8 and 67.3 degrees at tt, ss_cold and ff_hot (scratch runs), and 68.3, 74.2 and 76.3 degrees
in the CI run on the extracted blocks, with a crossover of 214, 148 and 332 kHz from the rise time. That is
above a tenth of the ring frequency, which the plan aimed for. These runs held the DAC at code 32, not at
the calibrated code (39, 55 and 31 in the same CI run), so the loop bench now trims first and runs the
rail deck at the trimmed code. At ss_cold it trims to code 55, where the ring runs at 1.495 MHz and the
margin is 76.3 degrees (single `signoff sim` run, extracted blocks).

**Pass device short of headroom at ss_cold.** The ring and its bias chain now draw 7 to 8 uA from the rail,
against about 4 uA before, and the pass device (10u/0.5u) keeps only 0.098 V across it at ss_cold, against
the 0.15 V that the rail needs to stay in regulation (``loop``, CI run, code 32). The rail still settles
and the rail margin there is 74 degrees, but a wider pass device, with the capacitance at X scaled to
keep the crossover, is the fix. Not done.

**FVF loop cannot be opened in a drawn block.** The loop bench opened the FVF between the transconductor's
follower and shunt halves. The extracted netlist holds only the whole block, so the bench now takes the two
halves from the schematic when the run's netlist lacks them, and says so. A closed-loop estimate (IX current
to VGN taken as a second-order low-pass) read 89 degrees where the opened loop gives 80, because that
response is dominated by one pole, so it was not used.

**Trim search stopped at IREF.** The trim decks stopped with "timestep too small" at IREF at ss_cold and,
with the new bias chain, at tt. A current tolerance of 10 pA (abstol) lets Newton converge there, and with
trtol=1 the ring period moved 0.010% against reltol=1e-4 at code 0, ss_cold. The fold deck takes the same
tolerances with trtol=2 and windows of two periods after 4 us (0.052% and 0.044% against the tight
settings at ss_cold), which brings a seed from about 185 s to about 60 s.

**Whole-circuit deck still stops at ss_cold.** The stop comes a few microseconds after reset release, every
time on the same event: R0 crosses its trip point, P falls, the level shifter flips and the toggle flop is
clocked for the first time. gmin, trapezoidal integration, xtrtol=3 and the default vntol only delayed it
(64.7 to 104.6 us). A scratch deck with reset released at 4.2 us reproduces it in 75 s of CPU. Not fixed.

**Noise bench check after the new bias chain.** With the ring's new bias chain copied into the noise bench,
its summed gain from VIN read 0.90 at tt (trimmed code 39, extracted blocks), outside the bench's 10%
check, so the bench stopped. The ring's slope per unit current had been taken against a 0.6u/8u starver
on VGN, whose current rises 0.400 per volt of input in logarithm, while the copies that the sum weighs
rise only 0.354 and 0.364 per volt through the eight-segment copy and the two diodes (scratch .ac of the
bench's sum deck, tt). The bench now takes the copies' own currents at each ring case's input and
measured rail, and solves the two pairs of cases for the slope per unit current and the slope per volt
of rail at a fixed current. The VGN starver and the ring stand-in on the rail are gone, because the
converter contains neither, and the starver copies' drains follow half the rail.

| Corner | Code | d ln f/d ln I | Gain | Estimate (uVrms) |
|---|---|---|---|---|
| tt | 39 | 0.983 | 1.000 | 599.6 |
| ss_cold | 55 | 0.927 | 1.000 | 716.1 |
| ff_hot | 31 | 1.022 | 1.001 | 510.4 |

These come from the ``noise`` bench (`signoff sim`, extracted gm, soft rail and ring). The PMOS starve
diode alone takes 53 to 60% of the noise power, the PMOS starvers and the diode's PMOS copy about 15%
each.

## Second circuit (steered ring, unit copies, regulated soft rail)

The second circuit answers findings DR-17 to DR-32 and is kept in the history as the commit "Steered-starver
ring, unit copies, regulated soft rail and unit-cell DAC, first cut", followed by the commit that puts the
first cut back. Each block works on its own bench at tt, ss_cold and ff_hot (schematic), but the whole circuit
does not convert yet, so the first cut stays the converting design. The entries below are the failures met
while building it.

**NMOS follower impossible with the shared unit.** With M2 as eight units of four 4u/10u devices in series,
VGN sits only 0.28 V above ground at ff_hot and 0.33 V at tt (scratch operating point), less than the
saturation voltages of M2 and an NMOS follower plus 50 mV each. The follower M1 became a PMOS (20u/2u) with
its n-well on IX, so IX sits above VGN and I0 carries M1's bias. IX is set to VBN + R4 I4 with a twin of M1,
so IX tracks VGN over the corners (M1 keeps 70 mV at ff_hot, code 63, 0.9 V, ``gm_dc``).

**FVF margin with a long follower.** M1 at 10u/10u gave 46.6 degrees at ss_cold (``loop_fvf``), because its
gate and well capacitance on IX made the second pole. M1 at 20u/2u gives 75.2 degrees.

**Divider mirrored 14:1 instead of 9:1.** A single 18u diode against a 2u output mirrors differently at the
device edge in weak inversion (scratch operating point, tt). The DAC's 9:1 divider is built from equal 4u
fingers.

**Wide single fingers carry less per micron.** In the kit model the current per micron of a PMOS at a fixed
V_SG falls from 0.66 uA at 12 um to 0.31 uA at 60 um, so a 2 x 30u/10u copy gave 8.1 uA instead of 10. The
setpoint copy uses 10 um fingers (9.78 uA at tt). A matched array written as one device must therefore keep
the unit's finger width (ng); M2 as w=32u ng=8 carries its eight units' current to within 1 ppm (scratch
operating point, tt).

**A step into V_D cannot show the rail margin.** The load followers carry V_D onto the rail ahead of the loop,
so a step there shows 87% of itself at once. The rail bench steps 40 nA into X instead and reads the closed
loop. It saw no overshoot at tt, ss_cold or ff_hot (crossover about 85, 57 and 90 kHz from the rise time),
so it prints the second-order bound of 76.3 degrees.

**Nodes stopped short of the rail.** Without clamps the NMOS starver's triode tail left every node 50 to
57 mV above VSS, where the timing gate has its full capacitance, and d(ln f)/d(ln I) read 1.046 at a held
rail (``ring_freq``, tt), a bend upwards that the droop cannot correct. Clamps gated by the next stage's tap
finish each swing, and the figure became 0.94, a bend downwards that the droop can straighten.

**The initial condition broke the operating point.** With ``.ic`` on R0 the operating point put VBP 90 mV
and VRAIL 175 mV away from their values (tt, code 63), because the clamps fight the held node, and the front
end then drifted for more than 20 us, so the fold windows did not settle at code 63 (tt) or at either code
(ss_cold). A 30 ns current pulse into R0 after a clean operating point started the ring with VBP and VGN
unmoved, and the period settled within about 5 us (scratch run, tt). With the kick the fold bench gives
1.2351 and 1.7375 clocks at tt, and 1.0919 clocks at code 0 at ss_cold, where code 63 needs its windows
to open at 12 us instead of 8 us to settle (1.5083 clocks, scratch copy of the deck).

**The ring keeps a stable balance point.** Without a kick the front end sat at its DC point for 30 us
(scratch run, tt). The supply ramp starts it (``startup`` 30.7, 32.4 and 34.0 us at tt, ss_cold and ff_hot),
but a stable DC point is a fault that the start-up row alone does not show.

**Whole-circuit deck without an operating point.** The whole-circuit deck stops at its operating point with
"timestep too small" at IREF (tt), and the trim decks stop there at a relative tolerance of 1e-3 once the
ring is kicked. A ``.nodeset`` on IREF, VBP, IX, VGN and VRAIL gives the operating point, and ``xtrtol=2`` in
place of 4 carries the transient through its first 50 us (scratch copies of the deck, tt). Neither is in
the deck yet, and other corners were not tried.

**Three times the simulation cost.** The steered ring needs about 1,800 timepoints per simulated microsecond
on its own (fixed rail, tt, relative tolerance 1e-4) and the front end about 10 s of CPU per microsecond,
against about 4 s for the first cut. Its period also moved 2% between gear and trapezoidal integration at
the same tolerance (656.6 against 644.1 ns over the same window 3 to 6 us after the kick, scratch runs), so the step settings must be checked against a
tight reference before a figure is taken. At this cost the whole-circuit deck would pass its time-out at
every corner. Not fixed.

**Headroom at ff_hot.** VRAIL falls to 0.67 V at 1.25 times the nominal current, VBPR to 0.245 V, and the
top unit of the ring's copy is 12 mV short of saturation, with 20 mV left across the NMOS starver
(``ring_freq``, ff_hot). Not fixed.

**Noise of the shared path.** M2, the reference diode, I0, the DAC units, divider and turnaround give 34 ppm
together (scratch .noise, tt), against the 15 ppm that the budget leaves them, and the single PMOS starve
diode is estimated near 60 ppm for the ring. Not fixed.
