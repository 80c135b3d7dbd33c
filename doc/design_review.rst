Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. They worked concrete cases through it and reported the faults that they could
show. A second reading of the revised plan added the last three rows. Each row gives the failing case, its
severity, the fix now in the design (or the reason for none) and the test or run that covers it. A test
marked *pending* is listed in ``signoff/pending`` until it runs.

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
       Planted fault with the droop copy cut: *pending* (it comes with the model).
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
