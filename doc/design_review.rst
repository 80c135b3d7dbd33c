Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. They worked concrete cases through it and reported the faults that they could
show. A second reading of the revised plan added rows R2-1 to R2-3, and the reading of the first circuit
added DR-17 to DR-32. Each row gives the failing case, its severity, the fix (or the reason for none) and
the test or run that covers it. A test marked *pending* is listed in ``signoff/pending`` until it runs.
Where the fix is in the second circuit, which is kept in the history and does not convert yet, the row
says so, and the converting circuit still has the fault unless the row names its own fix.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - With only the NMOS side starved, each stage's delay is C V_SG,p / I, so the rail does not move f
       and the soft rail cannot straighten f(I).
     - high
     - Both edges starved at the control current, ring PMOS wells on VRAIL, droop sized from t0.
     - ``ring_freq`` block bench: d(ln f)/dVRAIL at a fixed current is -1.60 /V at tt (-2.13 expected).
       Planted fault with the droop copy cut (``droop_copy_open``): INL 0.106% against 0.068% of span and
       the model's SNDR without noise 56.4 against 59.7 dB at tt (``model``), so the fault moves the
       model's figure but is not caught at tt.
   * - DR-2
     - A shifter driven from two taps 120 degrees apart crowbars and can miss or double RCK edges.
     - high
     - P from one tap through a VRAIL inverter, N from P through a second, dummy loads on the other taps.
     - ``convert``: RCK rising edges per ring cycle (must be 1); shifter current in ``power_uw``.
   * - DR-3
     - A 64-clock density compared with a separately measured f leaves up to 1/64 of edge error.
     - medium
     - Count the RCK edges E in the same window; ones must equal 2N - E.
     - ``convert``: ``density_error`` (row main_tt); unit tests of ``fdsm.count``.
   * - DR-4
     - The whole-circuit deck with long windows and 1 ns steps would take most of CI.
     - medium
     - Exact counting over about 600 clocks, looser step settings for counts, faults aimed at short
       benches.
     - CPU time of each bench, recorded in the README.
   * - DR-5
     - One .noise deck of the transconductor misses the rail path and the correlated reference path.
     - medium
     - A command bench that runs .noise on the control current and on VRAIL and sums the paths.
     - ``noise`` bench, labelled an estimate, with each path's share.
   * - DR-6
     - A VDD-referenced rail moves f by 17% at 1.08 V and breaks the fold rows at the supply crossings.
     - high
     - The soft-rail PMOS is the pass device of a loop with a ground-referenced setpoint.
     - ``loop``: ``rail_phase_margin_deg`` at every corner. Fold at tt moves from 1.2388 to 1.2361 clocks
       (code 0) between 1.08 and 1.32 V (``make crossings``).
   * - DR-7
     - With MIM timing caps and a VDD-referenced swing the swing leaves 0.25 to 0.40 clock at the
       passives crossings.
     - medium
     - Timing capacitance from thin-oxide PMOS gates, setpoint from MOS gate-source voltages.
     - ``swing`` at the passives crossings, once outside CI (``make crossings``): 0.295 clock at ss,
       -40 C with bcs passives (code 63); no figure with ff and wcs passives, where the ring stops.
       Open.
   * - DR-8
     - A stopped or runaway ring gives an all-zero or aliased bitstream and calibrates silently to 0.
     - low
     - ``out_of_range`` rises with ``done`` when the search ends at 0 or 63 with a count far from 16.
     - Engine testbench cases with the bitstream stuck at 0 and at 1.
   * - DR-9
     - A MOS timing gate takes Cox (VRAIL - Vt), so f moves 8% over temperature at a fixed rail.
     - high
     - The rail follows a replica of the timing PMOS plus a drop V_D.
     - ``fold`` at tt over temperature: 1.116, 1.237 and 1.278 clocks at code 0, still a 14.5% spread
       (open).
   * - DR-10
     - Spread and swing multiply; at ss, -40 C with rppd bcs the swing reached 0.405 clock.
     - high
     - One joint budget for f and swing, swing centred at 0.32 clock.
     - ``swing`` and ``fold`` at the passives crossings (``make crossings``): the fold is 1.033 and
       1.039 clocks at ss with bcs passives, and the ring stops with ff and wcs passives. Open.
   * - DR-11
     - Flicker of a 7 uA M2 with L = 10 um alone gives about 139 uV at the input.
     - high
     - Control-path devices at gm/I of about 5 with a few hundred um^2 of gate, stacks of L up to 10 um.
     - ``noise`` bench with each device's share; M2 with one starver gives 135 ppm rms, the starver
       134 of it. Open.
   * - DR-12
     - With the threshold term, rail noise is amplified 4.7 to 6.5 times, so 15 uV on the rail is too much.
     - medium
     - About 5 uVrms for the rail; the ratio is printed.
     - ``noise`` bench: the ratio is 4.3, 2.9 and 4.9 at tt, ss_cold and ff_hot, and the rail path
       gives 167, 108 and 190 uVrms. Open.
   * - DR-13
     - A 300 to 600 transistor deck would take 15 to 30 minutes for 600 clocks.
     - medium
     - Counts take loose step settings once the ring period is checked; frequency benches leave out
       the flops.
     - Device count and cost per simulated microsecond of ``convert``, in the README.
   * - DR-14
     - In a PMOS flipped voltage follower VRAIL = setpoint + V_SG of the follower, so its threshold
       timed the ring (max/min 1.55 over corners).
     - high
     - Timing capacitors are PMOS gates with wells on VRAIL, the follower is their replica with its well
       on VRAIL, and its gate sits at V_D.
     - ``ring_freq``: VRAIL - V_D - abs(Vtp) at each corner; f at a fixed code over temperature.
   * - DR-15
     - Starver at the rail and switch at the node need VRAIL above V_GS plus V_DSAT, more than the rail
       gives at ff_hot.
     - high
     - Switches at the rails, starvers next to the node.
     - ``loop``: ring headroom 465 mV at tt and 350 mV at ff_hot (0.9 V input); ``ring_freq``:
       d(ln f)/d(ln I) 0.974 at tt.
   * - DR-16
     - The rail loop's two close poles gave about 9 degrees of margin.
     - high
     - Compensation at the pass gate, a few pF on the rail, a bleed.
     - ``loop``: ``rail_phase_margin_deg`` (optimistic, see the design notes, pending); ``startup``:
       rail overshoot under 1 mV and ring within 1% in 22 to 35 us.
   * - R2-1
     - Starvers large enough for the flicker budget are cut off every cycle, and their channel charge
       exceeds a node's whole timing charge.
     - high
     - Confirmed: with 1000 um^2 starvers the period on a fixed rail grew from 0.66 to 8.99 us. The
       switched starvers are small (4.8 and 16 um^2), with their channel charge a few percent of a
       node's charge. The noise area is not yet in always-on devices, so the noise row stays open.
     - ``ring_freq`` (speed); ``noise`` (about 450 uVrms, pending).
   * - R2-2
     - The follower's drain is the pass gate, so no pass-device size keeps it saturated at both ss, -40 C,
       1.08 V and ff, 85 C, 1.32 V.
     - high
     - Confirmed at ff_hot: a plain follower kept 27 mV across itself and VRAIL rose to 0.92 V. The
       follower's drain is folded through an NMOS cascode into the pass gate, which keeps 0.42 V across
       the follower there.
     - ``loop`` at ff_hot, with the new pole inside the rail loop; the DC operating point at ss_cold is
       still open.
   * - R2-3
     - A host that waits for ``busy`` can still be switching the input during the first decision, and
       at ss the search then ends near code 31 with density 0.61.
     - high
     - ``busy`` is asserted throughout reset and until ``done``, and the host must settle the input at
       mid-scale before it releases reset.
     - Engine testbench (``busy`` in reset); ``convert``, whose host asks for 0.9 V from power-up and
       is held at mid-scale by ``busy``.
   * - DR-17
     - The ring's copy paired unlike devices, so the copy ratio moved to 0.82 and 1.15 of tt at ss_cold and ff_hot.
     - high
     - In the converting circuit, eight of M2's own 12u/10u segments feed a PMOS diode of three PMOS starvers, whose copy feeds an NMOS diode of three NMOS starvers (the second circuit used a shared four-device unit).
     - ``fold`` on the schematic, nominal seed: 1.238/1.719, 1.181/1.591 and 1.270/1.803 clocks at tt, ss_cold and ff_hot; 16 seeds 1.169 to 1.199 / 1.577 to 1.612 (ss_cold) and 1.247 to 1.293 / 1.776 to 1.830 (ff_hot). Rows fold_code0 and fold_code63 on the extracted core in CI. Copy ratio in ``terms`` (see DR-28).
   * - DR-18
     - With the switches as trip devices the rising and falling trips differ, so the period follows Vtn.
     - medium
     - Two VRAIL trip inverters per stage, so both edges trip at one voltage.
     - Second circuit only, not converting yet: Q/I on a held replica rail 1.507 and 1.513 clocks at sf and fs (27 C), 0.5% apart (scratch run of ``ring_freq``). The converting circuit keeps the fault: at a fixed 3 uA its ring runs 1.6973 and 1.6500 clocks at sf and fs (2.9% apart, ``ring_freq``), and in the running front end its charge per period is 4.1% apart (``terms``), both from ``make crossings`` outside CI.
   * - DR-19
     - The rail margin came from an .ac of a ring parked at its trip points (65 degrees against 26 running).
     - high
     - 24 pF of MOS capacitance at X (160u/20u), and the margin from a 40 nA step into X with the ring running, converted by the second-order relation.
     - ``loop`` (deck loop_rail), CI run on the extracted blocks at code 32: 68.3, 74.2 and 76.3 degrees at tt, ss_cold and ff_hot (crossover 214, 148 and 332 kHz, above a tenth of the ring frequency). The bench now runs at the trimmed code. Row rail_stability.
   * - DR-20
     - At ff_hot calibration picked code 0, where M1 kept 47 mV against 138 mV.
     - high
     - M2 near gm/I of 10 as eight units, a PMOS follower, and the window checked at codes 0 and 63, inputs 0.3 and 0.9 V.
     - Second circuit only, not converting yet: ``gm_dc`` M1 margin at least 139, 204 and 70 mV at tt, ss_cold and ff_hot over the four points.
   * - DR-21
     - Frequency benches started the ring from its balance point, so it idled and the trim found too few edges.
     - medium
     - An initial condition on R0, and a window whose two halves must agree within 0.1% before a figure is printed.
     - ``fold`` and the trim search of ``swing``, ``linearity`` (converting circuit). The second circuit needs a current kick instead (design notes).
   * - DR-22
     - The noise bench ran at code 32 with pinned starver drains and counted a stand-in's flicker.
     - medium
     - The noise bench trims first and copies the ring's bias chain (M2's segments, both diodes, the PMOS copy) and its starvers.
     - ``noise``: the summed-gain check read 0.90 because the slope per unit current was taken on a VGN
       starver that the converter no longer has. The bench now weighs the starver copies' own currents and
       reads 1.000, 1.000 and 1.001 at tt, ss_cold and ff_hot. Noise row *pending* at 599.6, 716.0 and
       510.4 uVrms (CI on 4db4a23).
   * - DR-23
     - The whole-circuit deck took 52 minutes a corner and CI 62 minutes.
     - medium
     - Fewer series segments and matched arrays written as multi-finger devices.
     - Not solved: the converting deck keeps reltol=1e-3 and xtrtol=3, because looser settings stopped it
       with "timestep too small" at every corner. It now runs 427 us with 32-clock windows, 3276 s of CPU at
       tt with the machine shared, and the command benches share the trim search and other identical runs
       through a store. The run of ``.ci/run`` on a fresh clone of ac0465b took 5632 s on eight cores and
       461 minutes of CPU, so CI is still over its 30-minute aim and twice a 2-core machine's two hours.
   * - DR-24
     - An externally managed system Python refuses pip, so CI failed before any test.
     - medium
     - ``make`` builds build/venv with the system's packages visible and installs numpy, pytest and matplotlib there.
     - ``make deps`` on a fresh clone with ``/usr/bin/python3`` (externally managed) first on the path, and ``.ci/run`` on a fresh clone.
   * - DR-25
     - The SNDR tests could not see distortion, and a short record was accepted.
     - medium
     - The measurement refuses a record with fewer than 256 bins in the band (256,000 clocks at 1 MHz) and
       fills the tone's bins with the noise density of their neighbours instead of scaling the whole band.
     - ``tests/test_sndr.py``: a second harmonic at -50 dBc reads 50 +/- 0.5 dB, a shaped-noise case
       against its own error sequence, eight seeds of 2^18 clocks held to 0.5 dB on their mean, and a
       2^17-clock record that must fail.
   * - DR-26
     - The range flag missed a search that ended at code 63 with density 0.63.
     - low
     - The engine raises ``out_of_range`` with ``done`` for an end at code 0 or 63 whose last count is
       outside 16 +/- 2.
     - Engine testbench, with the hold checked at every clock after done, and the ``logic`` bench: at each
       corner's ring shifted 0.1 clock beyond code 0 or 63 the search ends there flagged, and 0.01 clock
       inside it ends unflagged.
   * - DR-27
     - Unit copies on VGN left saturation at ff_hot.
     - high
     - Not fixed in the converting circuit: M2 stays near gm/I of 6, and the droop was cut to a quarter so that VBPR falls less at high current.
     - ``gm_margin`` (fdsm_gm.toml): M2 about 8 to 10 mV over saturation at ff_hot, code 63, 0.9 V; the ring's copy carries 0.974 of M2's current there (scratch operating point). Row m2_margin *pending*.
   * - DR-28
     - The diode-to-starver step paired unlike devices and the NMOS starvers took VGN.
     - high
     - Each diode is built of its starvers' own devices (three in parallel), and no starver takes VGN.
     - ``fold`` corner figures under DR-17. ``terms`` (``make crossings``, outside CI) prints the copy ratio from M2 to the ring's copy: 1.0006 to 1.0052 at tt, ss_cold, ff_hot, sf, fs, both passives crossings and tt at -40 and 85 C.
   * - DR-29
     - Small switched starvers could not meet the noise budget.
     - high
     - Always-on starvers steered between node and dump, with the noise area in them.
     - Second circuit only, not converting yet: scratch .noise gives 33 and 48 ppm for one NMOS and one PMOS starver, and about 60 ppm from the shared PMOS diode. Noise row *pending*.
   * - DR-30
     - Compensating the rail at X needed about 70 pF and slewed for 60 to 100 us at start-up.
     - medium
     - 10 pF of cap_cmim at X, a pass device of lower gm, load followers and a start-up pull-down on X.
     - Second circuit only, not converting yet: ``startup`` 30.7, 32.4 and 34.0 us at tt, ss_cold and ff_hot.
   * - DR-31
     - A 1/30 droop copy made of M2's unit would be 240 devices in series.
     - high
     - A 10 uA setpoint into 48 kOhm of rppd and rsil, so the droop copy is three units (18 kOhm of droop per ampere).
     - Second circuit only, not converting yet: ``loop_rail`` V_D 0.420, 0.441 and 0.385 V at tt, ss_cold and ff_hot.
   * - DR-32
     - The steered ring shows the swing charge's fall from -40 to 85 C.
     - medium
     - rsil makes 23% of R_D, so V_D rises with temperature.
     - Second circuit only, not converting yet: ring at a fixed current 0.991 and 1.004 of its 27 C value at -40 and 85 C (``loop_rail --at temp``, tt).
   * - DR-48
     - Code 63 spans 1.436 to 2.008 clocks at ss, 85 C and ff, -40 C, because narrow DAC units mirrored the wide reference.
     - medium
     - Bits biased from a diode of their own unit.
     - ``fold`` in ``signoff/fdsm_fold_temp.toml``, 16 samples each.
