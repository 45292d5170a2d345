Design review
=============

The plan was reviewed twice before design work, by reviewers who had only the specification and the plan. The first review reported ten findings, all fixed in the plan before any cell was drawn. The second review reported five cases against the fixed plan. The table keeps each finding with its failing case, its severity, the fix, and the test or run that covers it. Results name their run. "The signoff run of 2026-12-25" is the CI run on a clean clone, on schematic netlists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Holding 3.9 V below 3VDD leaves a droop of 0.66 V to 0.9 V on each flying node, which overstresses MIA, MOA and MOB and lifts a kicked node above its well (tt and ff_hot, every burst and start-up).
     - high
     - Current-limited clock drivers bound the charge per half cycle, and the pump capacitors are 80 pF a branch.
     - ``stress_mv`` and ``well_forward_mv`` printed by the regulation and startup benches at every corner, held by the rows ``stress_regulation``, ``stress_startup``, ``well_forward_regulation`` and ``well_forward_startup``. Result: still open. In the signoff run of 2026-12-25 (schematic) the stress is 418.0 mV to 829.5 mV over VDD while regulating, always at the drain junction of a restore device on the gate node, and the oxide pairs stay at least 149 mV below VDD at those points but reach 37.0 mV above it at ss_cold, 1.8 V, 60 uA. The well forward bias is 156.8 mV to 540.3 mV while regulating. Both are listed as open items.
   * - 2
     - The gate swing is too small for ss_cold (MIA near threshold) and too large for ff_hot.
     - high
     - The swing S is set to 0.72 to 0.78 of 2VDD from the bootstrap and aux ratios, and a diode clamp holds each gate node near its stage input at start-up.
     - ``ga_swing_ratio`` printed by the regulation bench at every corner, and ``vout_regulated`` at ss_cold with 60 uA. Result: S over 2VDD spans 0.701 to 0.795 over the corner points of the signoff run of 2026-12-25 (up to 0.860 in its mismatch samples), outside the 0.72 to 0.75 budget at ff_hot and at the slow corners (listed as an open item). ``vout_regulated`` is met at ss_cold with 60 uA (3.906 V at 1.6 V).
   * - 3
     - The output-resistance and settling budgets did not close at 1.6 V and 60 uA.
     - medium
     - Current-limited drivers with 80 pF capacitors give a 1.25 kOhm pump below its current limit.
     - ``settling_time`` and ``vout_regulated`` at every corner.
   * - 4
     - AUX can rise after CK at ss_cold, so MIA returns charge to IN.
     - medium
     - The rise of CK and BS waits for a delay after PH falls, longer than the AUX rise at ss_cold, and P1 and P2 are 5 V devices.
     - ``aux_at_kick_pct`` (lowest AUX level, in percent of VDD, as BS starts to rise) printed by the regulation bench. Result: 96% of VDD or more at 17 of the 20 regulation points of the signoff run of 2026-12-25, but below 2% in some cycles at ff_hot, 1.95 V, and at ss_cold, 1.8 V, 60 uA (listed as an open item). MIA's reverse charge is not measured.
   * - 5
     - CI time did not close on 2 cores.
     - medium
     - Run lengths are stated and the CPU time of the first whole-circuit run is measured.
     - The CPU figures and CI times in the README.
   * - 6
     - The unregulated bench could not fail, because its initial condition was above the limit.
     - medium
     - The bench starts from rest into 47 pF.
     - The planted fault ``tests/faults/aux_swapped.patch`` (auxiliary clocks swapped at both stages), which must fail ``voltage_gain_unregulated`` in every ``signoff run``. Result: caught in the signoff run of 2026-12-25.
   * - 7
     - READY and the enables are unknown while VDD ramps with EN high, and an EN glitch held READY low for up to 24 us.
     - medium
     - EN low resets the logic, and READY rises when CMP is first sampled low after the synchronised enable.
     - The logic bench and the Icarus reset test, which come with the synthesised logic and are not built yet (listed in the open items).
   * - 8
     - A skipped phase allowed a runt pulse of a few hundred picoseconds.
     - low
     - The clock reaches the NOR pair through a delay longer than the enable flops' clock-to-output time at ss_cold.
     - The phase sweep bench (``make phases``), which sweeps the fall of CMP across one cycle in 10 ns steps and prints the shortest PH and PD pulses. Result (``make phases``, 2026-12-25, schematic): the shortest PH pulse is 42.8 ns at ss_cold and 46.1 ns at ff_hot, so no phase is cut short. The shortest PD pulse is 33.3 ns at ss_cold but 1.4 ns at ff_hot, a runt on the pull-down gate of a level shifter (listed as an open item).
   * - 9
     - 0.35 um divider units miss the matching budget.
     - low
     - Units are 1.41 um wide.
     - ``vout_regulated_mismatch`` and ``vout_sigma``.
   * - 10
     - Wells are forward-biased at start-up and with a shorted output.
     - low
     - The forward-bias window is measured and stated. A start-up run with the kit's pnp_05v5 at those junctions is not run yet.
     - ``well_forward_startup``. Result: 602.5 mV to 994.0 mV in the signoff run of 2026-12-25, listed as an open item.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - No.
     - Failing case
     - Severity
     - Resolution
     - Covered by
   * - 1
     - At rest and early in start-up each stage's p+ junctions are forward-biased by about 0.7 V, and load current becomes base current of the vertical PNPs.
     - high
     - Still open. No bypass from VDD is built yet.
     - ``well_forward_startup`` and ``well_forward_regulation``, listed as open items with their figures.
   * - 2
     - A burst could restart on the phase that ended the last one, which kicks a flying node twice.
     - high
     - Fixed. EN1 is taken at the falling edge from EN2, so a burst always starts with PH2 and ends with PH1.
     - The well forward-bias rows, which include parked and restart intervals.
   * - 3
     - Current-limited clocks overlap low, because the dead time is shorter than their slew.
     - medium
     - Fixed in the clock driver, which has one more port (CKX) than the plan's block table. Each clock driver senses the other phase's CK node and starts its own fall only once that node is above mid-rail.
     - ``voltage_gain_unregulated`` and ``efficiency``.
   * - 4
     - The stress limit was VDD + 0.2 V, while the specification says VDD.
     - medium
     - Still open. The project's stress rows hold the excess over VDD at 0 mV, and diode clamps hold each gate node within one threshold of its input at start-up. The design misses the rows (listed), mostly at the restore devices' drain junctions.
     - ``stress_regulation`` and ``stress_startup``.
   * - 5
     - READY latches high on a dead rail if VREF arrives after EN.
     - medium
     - Fixed by the port contract. VREF and IBIAS must be valid before EN rises. Requiring CMP to be seen high and then low would bring back the 24 us READY delay of finding 7 after a short EN glitch, so it is not done.
     - The port contract in the README. The logic bench that will exercise it is not built yet.

Review of the revised pump stage
--------------------------------

The review of the landed design (whole circuit on schematic, four corners) gave six cases, numbered 1 to 6 below. The revised pump stage (the project's plan "globoost pump stage, revised") was then reviewed twice by reviewers who had only the specification and that plan. The first reviewed its first draft, in which the gate clamp hung from the pump node and the CKX threshold moved to 0.3 VDD (findings A1 to A6). The second reviewed the plan as revised after the first review, with the 5 V NMOS clamp, the chained bypass gates and a three-times faster CK fall (findings B1 to B8). Results name their run: probes are ``signoff sim`` runs of one bench at one point, and "the final CI run" is the run on a clean clone whose figures the README gives.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Mismatch sample 5 (tt, 60 uA) ends at 4.117 V with CMP low. Kit flops inside ctrl settle in the wrong state.
     - high
     - Cause: the kit cell netlists carry no diffusion area, so flop storage nodes hold a few fC, below ngspice's charge tolerance, and at a 0.5 ns step a latch can settle wrong, depending on the mismatch draw. ctrl now uses a flop of its own with 2 um2 of gate to each rail on every storage node, reset by EN and qualified through D.
     - ``ctrl_storage`` (ctrl bench, 50 mismatch samples at tt), ``ctrl_function`` (every corner), ``vout_regulated_mismatch`` and ``vout_sigma``. Result: ``ctrl_function`` 0 wrong bits at the four corners; ``ctrl_storage`` 0 wrong bits in all 50 samples; ``vout_regulated_mismatch`` met, 3.891 V to 3.929 V over the 10 samples; ``vout_sigma`` met, 0.0030 (final CI run).
   * - 2
     - Restore and clamp drains on GA inside the stage well: 418 mV to 830 mV over VDD at every regulation point.
     - high
     - Restore devices in n-wells of their own on PA and PB. Gate clamps are 5 V NMOS diodes from IN in the substrate.
     - ``stress_regulation`` and ``stress_startup``. Result: met in the final CI run while regulating, -581.9 mV to -28.1 mV over VDD at the 16 points (worst at ss_cold, 60 uA, 1.6 V); from enable -290.1 mV to -31.9 mV from enable (worst at ss_cold).
   * - 3
     - Junctions forward at rest and in start-up (602 mV to 994 mV), as no path from VDD holds a stage output at its input.
     - high
     - A 5 V PMOS bypass from IN to OUT in each stage, on while BYP is high (EN low, and until one whole PH1 has run). Stage 1's bypass gate pulls down only through stage 2's, and stage 2's through a 50 nA sink.
     - ``well_forward_startup``. Result: still missed, 588.6 mV to 902.4 mV from enable (worst at ss_cold, the stage-1 pump node PB over OUT1 at the first kicks, against 602.5 mV to 994.0 mV before) in the final CI run (listed as an open item). The attempts are in the failure notes.
   * - 4
     - Kicked pump node above its well in bursts (157 mV to 540 mV), because a CK rises before the other CK falls.
     - high
     - Tried: a CK fall three and two times as fast as the rise (rejected, it broke ripple and stress at ff_hot), a park with CKB low (rejected, worse everywhere). Kept: BS latched and cleared by the pull-down enable, and a restore device five times as strong, which took the restore wells below the kicked node. The park at the end of a burst, with both CKs high, is the remaining case.
     - ``well_forward_regulation``. Result: still missed, 164.7 mV to 446.9 mV over the 16 points of the final CI run (worst at ss_cold, no load, 1.95 V), against 156.8 mV to 540.3 mV before (listed as an open item).
   * - 5
     - BS and PD chatter while a slow CK lingers near mid-rail: a 1.4 ns PD pulse at ff_hot, AUX below 2 % of VDD at some kicks.
     - medium
     - BS is a latch set once per phase, only while its CK's pull-up is on, and cleared by the pull-down enable. The pull-down enable is latched for the phase, and ctrl's flops no longer drop EN1.
     - ``aux_before_kick`` and ``aux_before_kick_1v8`` (at least 90 % of VDD, every regulation point), and ``make phases``. Result: met in the final CI run, 97.7 % to 101.1 % of VDD at the 20 corner points. The phase sweep on the latched driver gave a shortest PD pulse of 39.4 ns at ss_cold and 42.0 ns at ff_hot (shortest PH 42.8 ns and 46.1 ns), against 1.4 ns before.
   * - 6
     - Gate swing over 2VDD outside the 0.72 to 0.75 budget.
     - low
     - Budget restated: MIA's oxide allows S up to VDD + (OUT - IN), 0.75 of 2VDD at 1.95 V and 0.86 at 1.6 V, and the NMOS clamp holds the oxide where S is larger. The ratio is printed for information.
     - ``oxide_stress_mv`` printed by the regulation and startup benches. Result: the oxide pairs stay 160.7 mV or more below VDD at the 16 regulation points of the final CI run; from enable they stay 67.5 mV or more below VDD at the four corners.
   * - A1
     - Clamp hung from PA gives no start-up oxide protection: PA falls about 0.9 VDD below IN in the first cycles, and GA may follow it one threshold lower.
     - high
     - Clamp from IN as a 5 V NMOS diode, with no p+ diffusion in the restore well.
     - ``stress_startup`` (oxide pairs included). Result: see case 2.
   * - A2
     - CKX threshold at 0.3 VDD lets OUT flow back through MOB at 1.6 V and 60 uA.
     - high
     - The threshold stays near mid-rail. A faster fall was tried instead and rejected (case 4).
     - ``efficiency`` and ``voltage_gain_unregulated``. Result: ``efficiency`` met, 42.4 % to 59.0 % at 1.8 V and 60 uA in the final CI run; ``voltage_gain_unregulated`` met, 0.942 to 0.981 of 3VDD at 1.6 V.
   * - A3
     - The bypass, sized on the average current, drops about 0.7 V at the first refill of stage 2.
     - medium
     - BYP stays high until one whole PH1 has run, so the stage-1 bypass carries the first refill.
     - ``well_forward_startup`` (IN over OUT1). Result: IN over OUT1 reaches 425 mV at ss_cold in the final CI run (247 mV at ff_hot), so the first refill still pulls OUT1 below VDD for a few nanoseconds. The row's worst junction is a kicked pump node, not this one
   * - A4
     - EN falling with the rail at 3.9 V makes the bypass gate inverter a crowbar, and parked pump nodes sit above a falling well.
     - medium
     - The bypass gates pull down through a 50 nA sink, so MBU holds them at OUT and no crowbar flows. The EN-fall case is not benched, and parked nodes are case B8.
     - Not covered by a bench (listed as an open item).
   * - A5
     - GA - PA within +0.2 V is not held on either edge.
     - medium
     - BS is cleared by the pull-down enable, so GA starts down with PA, and a stronger restore device pulls GA to PA within about a nanosecond after the bootstrap step.
     - ``well_forward_regulation`` (GA over PA). Result: restore wells at 208 mV or less at ff_hot, 1.8 V, 60 uA (probe); the row's worst is now a kicked node (case 4).
   * - A6
     - The new latches need a defined state at power-up and while parked.
     - low
     - The pull-down enable latch is cleared while PH is low, and the BS latch is set while the pull-up is on and CK is high, which is the parked state.
     - ``ctrl_function``, ``startup`` and ``make phases``, which start from EN low.
   * - B1
     - At start-up GA of stage 1 can fall below VSS, forward-biasing the clamp's n+ into the substrate, and a weak clamp cannot catch a fast AUX step.
     - high
     - None beyond the clamp. Its effect is judged by the oxide pairs of ``stress_startup``. The lowest gate-node level in start-up is stated below.
     - ``stress_startup``. Result: the lowest level of GA or GB of stage 1 from enable is 72 mV (ss_hot) to 290 mV (ff_hot) above VSS in the final CI run, so no n+ diffusion on a gate node is forward-biased into the substrate. ``stress_startup`` is met
   * - B2
     - The gate level at the kick cannot keep GA - PA within 0.2 V at both supply ends.
     - high
     - A stronger restore device (case 4). A well selector at max(PA, GA) is not built.
     - ``well_forward_regulation``. Result: see case 4 and finding A5.
   * - B3
     - At start-up, with OUT near IN, a kicked node rises 0.8 V to 1.1 V above OUT before the other CK falls, whatever the CKX threshold.
     - high
     - Not fixed. It needs a fall-first sequence or a soft start while OUT - IN is small.
     - ``well_forward_startup`` and the substrate run. Result: see case 3 and the substrate run below.
   * - B4
     - With EN falling and the rail up, the stage-1 bypass turns on first and puts OUT - OUT1 = 2.3 V across stage 2 at 1.6 V.
     - medium
     - Stage 1's bypass gate pulls down only through stage 2's gate, so stage 1 is bypassed only once stage 2 is.
     - Not covered by a bench (listed as an open item).
   * - B5
     - PD can rise before the pull-down enable, so AUX falls with PA still high.
     - medium
     - PD is PH and not BS, and BS is held until the pull-down enable clears it, so PD waits for the fall of CK.
     - ``aux_before_kick`` and ``stress_regulation``. Result: see case 5, and ``stress_regulation`` met.
   * - B6
     - The clamp conducts in regulation at 1.95 V at every corner, not only at ff_hot.
     - medium
     - Accepted. A clamp with L = 8 um gave no better figures.
     - ``efficiency`` at 1.8 V. Result: ``efficiency`` met at every corner (42.4 % at ff_hot, 1.8 V, 60 uA).
   * - B7
     - NBIAS must stay defined with EN low, and the first PH1 returns charge through the stage-1 bypass.
     - low
     - IBIAS is part of the port contract (valid before EN rises). The one-cycle return is accepted.
     - ``settling_time``. Result: ``settling_time`` met, 7.0 us to 11.4 us in the final CI run.
   * - B8
     - Gate to bulk is left out of the stress figure, and both CKs park high, so both pump nodes float above a drooping OUT.
     - low
     - Gate to bulk stays out, with the reason in the README. The park is the remaining case of 4.
     - ``well_forward_regulation``.

Review of the clock-stop plan
-----------------------------

The first draft of the plan's section on a falling rail proposed a clock watch that raises BYP when the clock stops. It was reviewed by a reviewer who had only the specification and that plan, and who ran probes of the kit's devices but not the project's circuit. The clock-stop bench (``make interruptions``) was then run on the landed design, with the clock held low and with EN low for 20 us at 60 uA. Both cases fail as C1 predicts, so the watch was not built and C2 to C6 apply only to a later design.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A 20 us stop at 60 uA: VOUT falls below OUT1 about 4 us into it, but MBU holds BG2 until the rail is within 0.5 V to 1.0 V of VDD (pfet_g5v0d10v5 at 50 nA: 0.48 V at ff, 125 C, 1.01 V at ss, -40 C), 10 us to 13 us into it. Stage 2's input junctions carry the load in between.
     - high
     - None yet. Releasing BG2 at once would lift OUT1 to VOUT and over-stress stage 1; parking both CKs low needs a park input on the drivers. Listed as open items (stopped clock and EN fall).
     - Clock-stop bench, outside CI. Result at tt: 639 mV of OUT1 over VOUT with the clock held low, 585 mV with EN low (see runs below).
   * - C2
     - The clock stops high and resumes. The first edge is a falling edge, so RUN would be released just after the edge at which the BYP flop samples.
     - medium
     - For a later design: release RUN through a flop on the rising edge, or gate EN with RUN so that the EN synchroniser retimes it.
     - Not built.
   * - C3
     - ff, 125 C: a minimum-length precharge PMOS leaks 22 nA (lvt: 389 nA) into a timing node against a 30 nA to 90 nA sink, so the watch fires late or never.
     - medium
     - The plan names pfet_01v8 with L = 0.5 um (23 pA).
     - Not built.
   * - C4
     - While the rail falls, PA falls with it and MRA stops restoring GA once PA - IN is below a threshold. GA then discharges through MRA's drain junction into the PA well, 0.54 V forward at 10 nA and tt.
     - medium
     - None yet. It adds to the forward bias that the clock-stop bench prints.
     - Clock-stop bench, outside CI (well forward bias, 757 mV and 840 mV at tt, set by the pump nodes).
   * - C5
     - A watch fed from the gated clock would fire in every skip at light load.
     - low
     - The watch takes the IP's CLK input, which is never gated.
     - Not built.
   * - C6
     - The plan's figures: 60 uA into 470 pF is 0.128 V/us, the watch time is 0.62 us to 2.28 us, and in a bench-clock stop one CK stays low.
     - low
     - Corrected in the plan.
     - Clock-stop bench at tt: the last rising edge before the stop found the rail above target (EN2 low), so both CKs parked high there. A stop with EN2 high, which leaves one CK low, is not run.

Review of the comparator bypass
-------------------------------

The plan was then revised to gate each stage's bypass by a comparator of OUT against IN while BYP is high, with an override while BYP is low, and to feed a clock watch into EN. A second reviewer, who had only the specification and that revision, worked its cases with reduced circuits of the kit's devices (both bypasses and comparators, OUT1 as a fixed capacitor, no pump switches). The revision was then built and run through the whole CI configuration on a separate commit, and it is not in the present design (see the failure notes). Its results are given because they show what a fix must still solve.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - EN low or a clock stop with less than about 30 uA of load. The comparators' own currents drain OUT1, which floats, while VOUT stays up, so VOUT - OUT1 exceeds VDD across stage 2 (reduced circuit: 13.3 us at ss, -40 C, 1.6 V, no load, peak 2.25 V).
     - high
     - Stage 1's sink moved onto BG2, references cut to 50 nA, and VOUT discharged at 40 uA until stage 2 engages.
     - Clock-stop bench with EN low and no load, in the CI run of the revision: stage order 6.0 mV at most, but 76.1 mV beyond VDD at ss_cold from the parked stage-2 node over the sinking OUT1.
   * - D2
     - Start-up after BYP falls: with VOUT still near VDD, OUT1 averages VDD, and the override holds stage 1's bypass off, so a dip of OUT1 forward-biases IN over its well (hand calculation, not run).
     - medium
     - None. The same holds for the present bypass, and it is part of the forward bias from enable that is listed as open.
     - ``well_forward_startup``.
   * - E1
     - Found in the first run of the revision: a 1 uA BG sink in stage 1 and a 0.5 uA reference in stage 2 pulled OUT1 to 2.09 V within a microsecond of EN falling at ss_cold, 440 mV beyond VDD under the parked stage-2 node.
     - high
     - As for D1.
     - Clock-stop bench, EN low, 60 uA: -59.6 mV after the change.

The reviewer confirmed, on its reduced circuits, that MBP is fully on at rest with BYP high (BG at 34 mV to 58 mV), that the comparator trips with OUT 39 mV to 97 mV above IN over 40 mismatch samples, that BG falls by 1.2 V in 281 ns to 360 ns, that MBP leaks 0.41 nA at ff, 125 C, 1.95 V with BYP low, and that EN low at 60 uA holds the stage order. In the CI run of the revision, every row of the specification held, the stage order held within 35 mV at every corner in both stop cases, and the clock watch fired 1.15 us to 1.31 us after the last edge. The stress over the stop (64.8 mV at ss_hot with the clock stopped, 76.1 mV at ss_cold with EN low), the forward bias of the parked pump nodes, and the regulation stress at ss_cold, 1.6 V, no load (7.8 mV) failed.

Review of the park in PH2
-------------------------

The plan's section on a falling rail was revised a third time: the comparator bypass and the clock watch as before, without the VOUT discharge path, and the pump parked in PH2 (CKA high, CKB low) while EN is low, in place of the park with both CKs high. A third reviewer, who had only the specification and that revision, worked its cases with reduced circuits of the kit's devices (pump switches of assumed sizes, the rails forced from sources). F1 to F3 are the reviewer's findings. F4 to F8 were found in the runs of the revision, which was built on a separate commit and is not in the present design (see the failure notes). Runs are single ``signoff sim`` runs on schematic netlists.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - EN low or a clock stop at 60 uA long enough for OUT1 to fall: PB2, held at OUT1 only through MIB2 whose gate is frozen at its PH2 level, and PA2, held through MOA2 whose gate is PB2, are left 0.3 V to 0.66 V above the falling rail (reduced circuit, tt and ss at -40 C). The 20 us stop of the bench ended before this shows.
     - medium
     - MFA and MFB (pfet_g5v0d10v5, W = 1 um, gate BG) join both pump nodes to OUT once the stage is bypassed, and the clock-stop bench stops for 30 us.
     - Clock-stop bench, ss_cold, clock stopped, 60 uA: the nodes follow OUT after each bypass engages, and the forward bias left is that of the window before (350 mV).
   * - F2
     - A clock that stops between bursts leaves both kicked nodes floating above a drooping VOUT for the watch delay, 0.6 us to 2.3 us at the plan's figures, adding up to 0.29 V of forward bias at 60 uA.
     - medium
     - The watch's timing gates were cut from 8 um2 to 3 um2.
     - Clock-stop bench: the watch fires 0.53 us to 0.60 us after the last edge at the four corners.
   * - F3
     - The watch's stated delay and margin do not follow from a 50 nA sink and 70 fF.
     - low
     - The plan gives the delays that the runs measured.
     - Clock-stop bench.
   * - F4
     - A reference switched off while BYP is low drifts above its stage input, so when BYP rises MBU of stage 2 loses to the sink until REF has settled at 50 nA, and MBP2 turns on with VOUT 1.2 V above OUT1 (ss_cold, clock stopped, 60 uA, 158 mV of stress).
     - high
     - REF held at 0 V while BYP is low and the reference fed through a switch, so the comparator starts on the safe side. A reference that runs always instead drained OUT1 between bursts (287 mV of stress in regulation at ss_cold, 1.6 V, no load).
     - Clock-stop bench and regulation bench at ss_cold: -121 mV and -60 mV after the fix.
   * - F5
     - A bench that starts in the park from an operating point leaves floating pump and level-shifter nodes where the solver puts them, so the first edge kicked a stage-1 node from 2.68 V to 4.2 V and latched stage 2's bypass, and an un-bootstrapped AUXA weakened the first PH1 (905 mV and 131 mV of stress, both from the bench).
     - medium
     - The benches set every pump node, the level-shifter nodes and the park latch to their parked levels.
     - Regulation bench at ff_hot, 1.95 V, no load: -479 mV after the fix.
   * - F6
     - A start-up from the park kicks both PB nodes while OUT1 is at VDD, and the start-up sequence then lets OUT1 dip below VDD. MIA of stage 2 reached 84 mV to 119 mV beyond VDD at ss_cold and 65 mV at ss_hot, on a row that this design meets.
     - high
     - Park only a pump that EN left with the rail charged. Not landed, because the cases below follow from it.
     - Startup bench with the park limited so: -40.6 mV to -285.9 mV at the four corners, and -28.1 mV at ss_cold once the limit was latched.
   * - F7
     - The watch ends a held PH1 and the park starts a PH2 at the same instant, with no non-overlap gap, and OUT1 overshoots 2VDD (ss_cold, clock stopped in PH1, 62.6 mV of stress).
     - medium
     - None found within this attempt.
     - Clock-stop bench, ss_cold, 60 uA.
   * - F8
     - Releasing the park once stage 1 is bypassed kicks both PB nodes into the falling rail faster than MBP2 passes the charge on (stage order 246 mV at tt, 208 mV at ff_hot), and without a latch the park released and resumed with each kick (313 mV at ss_cold).
     - high
     - None found within this attempt. The park is not part of this design, and the falling rail stays open after three recorded attempts.
     - Clock-stop bench at the four corners, 60 uA.

The reviewer also confirmed the plan's rates (0.109 V/us of rail fall at 60 uA on 550 pF, 0.31 mV/us of OUT1 under 50 nA on 160 pF), that the parked state keeps every terminal pair within VDD, that OUT1 does not sink away from VOUT in a long park, and that entering the park from a burst gap or in the middle of a PH2 is a normal phase change. It did not check the race between the reset of EN1 and the rise of PARK, which F7 later showed.

Repairs before the layout
-------------------------

The review of the corner closure (schematic, four corners and ten mismatch samples) gave four cases that change what is drawn or how the schematic is simulated. They were repaired on the schematic before the core was drawn. Each run named below is a single ``signoff sim`` run on schematic netlists with the wire loads of that time, at the point named, unless it says otherwise. "Before" figures at the same point come from the final CI run of the schematic design or from a run of the unchanged design on the same day, which gave the same figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - OUT1 floats between bursts on about 0.3 pF. In the first microsecond after enable at ss_cold it sits 0.3 V to 0.4 V below IN while stage 2 refills from it. The start-up stress had 12.4 mV of margin, and the regulation stress at ss_cold, 1.6 V, 60 uA 6.0 mV.
     - high
     - A reservoir of 11 MIM units of 30 um (20.0 pF) from OUT1 to VSS, which relieves the stage-1 bypass in the first refill. A refill of 10 pC alone would move it by 0.5 V, so the bypass still carries most of that charge, and 10 nA of leakage over a 30 us skip moves it by 15 mV. 22 units (40.6 pF) were also run and gave no better figure.
     - Startup at ss_cold: stress -12.4 mV before, -147.0 mV with 20 pF, -154.8 mV with 40 pF. Forward bias 901.5 mV, 905.5 mV and 888.4 mV. Regulation at ss_cold, 1.95 V, 60 uA: forward bias 468.3 mV, 420.1 mV and 438.4 mV, stress -293 mV. Regulation at ss_cold, 1.6 V, 60 uA: stress -6.0 mV before, -247.8 mV with 20 pF. The two well rows stay above 200 mV, so they carry ``out_of_reach`` (failure notes).
   * - P2
     - The pump capacitors total 321 pF (four arrays of 44 units of 30 um), against the specification's estimate of about 21 pF a stage, while the burst current is set by the drivers' current limit.
     - medium
     - 33 units (60.2 pF) a branch, 241 pF in all. The current limit sets settling and the open-loop gain, so the capacitor sets only the droop. 60 pF keeps at least 173 mV of stress margin at every point run. Smaller was not tried, because the forward bias, the open row, grows as C falls. The drawn core is 0.188 mm2 with 33 units a branch, against 0.243 mm2 for the same drawing with 44.
     - With 60 pF against 80 pF, both with the reservoir. Startup at ss_cold: settling 10.40 us against 11.44 us, stress -152.3 mV against -147.0 mV. Regulation at ss_cold, 1.6 V, 60 uA: stress -218.7 mV against -247.8 mV, forward bias 271.1 mV against 245.9 mV, efficiency 65.4 % against 64.0 %. At ff_hot, 1.95 V, 60 uA: stress -449.4 mV against -480.8 mV, ripple 93.0 mV against 82.8 mV. Open loop at ss_cold, 1.6 V: 0.989 against 0.982. All five regulation points at ss_hot and at ff_hot with 60 pF: every row met but the well forward bias, efficiency at ff_hot, 1.8 V 43.2 %.
   * - P3
     - clkdriver, nonoverlap and ctrl carry no estimated wire loads, although the edge sequence hangs on their delays.
     - high
     - A capacitor to VSS on every net that reaches a gate and on every output, from one rule in the clock cells' generator (0.1 fF/um of minimum-width wire, 0.15 fF/um for the 4 um CK strap, 20 um between neighbouring gates, 50 um between groups, 100 um for PH1, PH2, CK, BS and PD to the core edge) and by hand in ctrl (EN1 and EN2 10 fF, READY 20 fF, CMP 10 fF). BYP, BS and PD are loaded only up to the core edge, because the extracted core carries their wiring inside it.
     - Phase sweep, before and after (with 150 um on BS and PD and 600 um on BYP, before the core was drawn): shortest PH 42.8 ns to 41.4 ns and PD 37.9 ns to 36.3 ns at ss_cold, 46.1 ns to 45.3 ns and 41.6 ns to 40.8 ns at ff_hot. ctrl bench: 0 wrong bits at the four corners and in 50 mismatch samples at tt, slowest output 2.11 ns (BYP, ss_cold). AUX at the kick: 100.3 % at ss_cold, 1.6 V, 60 uA, 96.1 % and 96.4 % at ff_hot, 1.95 V, no load and 60 uA. The final CI run covers the rows at every corner.
   * - P4
     - Three MIM devices are wider than the kit's 30 um unit (70 um and 32.7 um in the divider, 32 um in the bias block), and the 2 uA sunk at IBIAS was left out of the supply current and the efficiency.
     - low
     - The divider's speed-up capacitors are 2 and 9 units of one 23.2 um unit, so the ratio of its legs tracks, and the bias capacitor is 2 units of 22.6 um. The regulation bench draws IBIAS from the metered supply, so idd and the efficiency count it.
     - The CI run of the README, whose supply current and efficiency include IBIAS (no-load supply current at tt 20.9 uA to 22.2 uA, against 18.2 uA to 19.5 uA in the last schematic CI run).

Review of the core capacitors and the layout
--------------------------------------------

The plan's sections on the core capacitors and the layout were reviewed by a reviewer who had only the specification and the plan, after the core had been drawn and run, so it could not shape the first drawing. The reviewer worked its cases by hand and with single-device ngspice runs of the kit's models, and had no netlist of the design. R1 to R7 are its findings. The responses name the runs on the drawn core: the CI run of the README, and runs outside CI of the same commit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The smaller pump capacitor adds 25 mV of forward bias at ss_cold, 1.6 V, 60 uA (246 mV to 271 mV) to a row that is already over its 200 mV limit, and the plan's words "every row held" hid that the row is missed at both sizes.
     - medium
     - The plan now says that every row met with 80 pF is still met with 60 pF, and gives the forward bias at both sizes and both points run: worse by 25 mV at ss_cold, 1.6 V, better by 6 mV at ff_hot, 1.95 V. 60 pF stays. The row is out of reach at either size (records in doc/attempts).
     - well_forward_regulation in the CI run: 182.3 mV to 425.4 mV, against 164.2 mV to 468.3 mV in the last schematic CI run with 80 pF.
   * - R2
     - The droop and the reservoir were sized at nominal MIM density. At the low MIM corner (-11.6 %) the droop at ff_hot is 0.32 V and the gate-swing ratio can fall to 0.69, and the crossings of passives against transistors are not named in the plan.
     - medium
     - None needed in the design. The CI corners already pair the MIM corner with the transistor corner (ss_cold and ss_hot with high, ff_hot with low resistors and capacitors), so the ff_hot figures carry the smallest capacitor. The two other pairings are ``make crossings``, which was run again on the drawn core.
     - CI run at ff_hot: stress -418.6 mV to -165.0 mV, AUX at the kick 98.7 % or more. ``make crossings`` on the drawn core (table of runs outside CI below).
   * - R3
     - The reservoir's rule, 10 pC moving OUT1 by 0.5 V with the bypass off, is a 0.5 V forward bias at IN over the stage-1 well. The row really depends on MBP1, whose width the plan did not give.
     - low
     - The plan now gives MBP1 (W = 50 um, about 430 Ohm at ss_cold with 1.6 V of gate drive, so about 19 um would carry the load and the rest of the refill) and calls the reservoir a relief for the bypass.
     - Startup at every corner in the CI run: stress -31.8 mV or lower. The forward bias from enable is at the stage-1 pump node, not at IN.
   * - R4
     - At 1.95 V the gate clamp, not the capacitor ratio, sets the gate swing: it turns on at 0.97 V to 1.50 V (0.3 uA, corners and temperatures of the kit), below S - (OUT - IN) of 1.83 V to 2.07 V, and carries up to 23 uA, which lifts GA against the +0.2 V budget of GA over PA.
     - medium
     - None in this landing. The restore-well junctions (GA over PA) are judged at every corner and at 1.95 V by well_forward_regulation, and the worst junction at every point of the CI run is a pump node over its stage well, not a gate node. The fs corner at -40 C was not run.
     - CI run: the worst junction is PA2 over OUT2 in 27 of the 30 regulation runs, PA1 over OUT1 in 2, and GA2 over PA2 in 1 (ss_hot, 1.6 V, no load, 205.9 mV).
   * - R5
     - Substrate injection could be about 1 mA a kicked node at the first kicks (the driver current through a forward-biased pump node with β of 17 to 25), twenty times the 50 uA for which the p-tap rings were drawn.
     - medium
     - The substrate run was repeated on the extracted core with the kit's vertical PNPs at the two worst junctions. The largest collector current is 187 uA at one sample and 121.2 uA held for 1 ns, at the stage-1 pump node, so the estimate is five to eight times high at that junction. The other pump nodes carry no PNP in the run, and no run models the substrate resistance, so the rings are not shown to hold the substrate near VSS.
     - ``make substrate`` on the drawn core (failure notes, forward bias left after the OUT1 reservoir).
   * - R6
     - The two bootstrap arrays were read as one column on the centre line below stage 2, so they could not be mirror images, and the level shifters looked unplaced.
     - low
     - The arrays are two columns of 13 units, one either side of the centre line, and the level shifters are mirror images too. The plan's text was wrong and now says so.
     - Extracted core: the bootstrap nodes carry 167.5 fF and 168.2 fF of wiring, PA and PB of each stage agree within 0.1 %.
   * - R7
     - With the reservoir, OUT1 must discharge through the stage-2 input junctions once VOUT falls below it while the rail falls (about 2.6 uA at 60 uA), and the falling-rail figures of the plan predate the reservoir.
     - low
     - The clock-stop bench was run again on the drawn core (``make interruptions``). The falling rail stays an open item.
     - Table of runs outside CI below.

Review of the control logic and the model
-----------------------------------------

The plan's sections on the control logic and the model were reviewed by a reviewer who had only the specification and the plan. The sections were written after the logic, its flow and the model had been started, and the review ran while their first cuts were being built, so it could not shape those first cuts. Its findings came back after the routed logic had gone into the benches and before the model had. It worked its cases with small probes of its own (Icarus and the kit's functional models, d_cosim with Icarus, OpenSTA on a minimal flop path, a five-inverter chain and a transistor ``dfrtp_1`` at ss, -40 C, 1.6 V), with sizes it assumed, so its numbers set the scale only. L1 to L11 concern the logic and M1 to M5 the model. The responses name the runs: single ``signoff sim`` runs of one bench at one point on the working tree, and the flow and timing of ``make flow``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Any XSPICE device makes ngspice set trtol to 1 for the whole circuit, which cost 64 % more time points in the reviewer's probe, so the event-driven route saves nothing as written.
     - medium
     - Found in the first regulation run with d_cosim and fixed before the review came back: the configuration sets ``xtrtol=7``, which keeps the default trtol with XSPICE devices present.
     - Regulation at tt, 1.8 V, 60 uA with an event-driven netlist of Yosys (15 transistor copies on the inputs): 277 s, 3.9139 V, 58.71 % with trtol forced to 1; 139 s, 3.9146 V, 58.52 % with ``xtrtol=7``. The hand netlist before it: 112 s, 3.9134 V, 58.55 %. The CI time of the landing is in the README.
   * - L2
     - With the bridges and d_cosim at their default delays, EN1 and EN2 reach the pump 2.5 ns after the CLK edge, beyond the 1.5 ns window, so every phase would be cut short.
     - medium
     - The generated subcircuit sets every delay: 0.1 ns in the input bridges, 0.4 ns in the logic, 0.2 ns output edges, and thresholds at half the corner's VDD.
     - ctrl bench on the event-driven subcircuit at tt: no wrong bit in 170, slowest output 1.14 ns after the CLK edge at the port.
   * - L3
     - EN2 is the one flop that samples CMP and it gates PH2 directly. A CMP edge inside its setup window (about 2 ps wide at ss_cold in the probe, a clock-to-output of 1.1 ns to 3.1 ns) cuts that PH2 short, about once a second at one burst each 30 us, and no bench can show it.
     - medium
     - None in this landing. The function of the logic is kept as it ran through the corners. Sampling CMP at the falling edge and launching EN2 from that flop at the rising edge would give 48 ns to resolve for 50 ns of latency (about 6 mV more ripple at 60 uA). The plan now states the hazard.
     - Not covered by a run. A shortened PH2 moves less charge in that half cycle. Whether its runt edges disturb the driver latches was not simulated.
   * - L4
     - The 1.5 ns window has little margin: in the probe's minimal path, EN2 arrives at 1.477 ns with 50 fF, and EN1 from a ``dfrtn_1`` misses at 20 fF. The port load was not given.
     - medium
     - The SDC gives the load (15 fF, the next block's input and its route) and holds EN1 and EN2 to the window at both corners with the 5 % derate. The flow drives the clock pins from the port without a tree, which took about 0.5 ns off EN1. The window itself is the delay line's least delay, 1.5 ns at ss_cold.
     - ``make flow``: slack 0.206 ns on EN1 and 0.298 ns on EN2 at the slow corner, 1.016 ns at the fast one. ctrl bench on the extracted routed logic at tt: slowest output 0.63 ns.
   * - L5
     - EN is an asynchronous reset of every flop, so EN low clears a running phase at any point, and no CI bench drops EN inside a burst.
     - medium
     - None in this landing, for the reason of L3. EN low while the rail is charged is already an open item (en_fall).
     - The clock-stop bench outside CI drops EN for 20 us at 60 uA while regulating (``make interruptions``), not timed to a burst.
   * - L6
     - A clock that stops inside a burst leaves the phase of its level enabled, so the pump does not park with both CKs high as the falling-rail section assumes.
     - medium
     - None in this landing. The stopped clock is an open item (stopped_clock). The plan now states the case.
     - The clock-stop bench holds the clock low only, at one point of the cycle.
   * - L7
     - The flops inside Icarus draw no current, so the no-load supply current and the efficiency miss about 2 uA of logic current (the probe's estimate from the Liberty).
     - medium
     - Mostly covered. The transistor copies on CLK are the seven routed flops, whose clock pins toggle every cycle and draw their clock power, and the output copies draw the output stages' power. The data switching inside the flops and gates is left out, a few transitions a cycle.
     - idd_noload and efficiency in the CI run of the README.
   * - L8
     - Zero-delay models let a flop behind more clock buffers take new data on the same edge, and an X shows as 0 V on the analog side.
     - low
     - The routed netlist has no clock tree: the port drives all seven clock pins, so every flop sees the same edge. Every whole-circuit bench starts with EN low, which resets every flop, and the module that Icarus runs hands over BYP as its complement, so every output sits at its reset level at the operating point, before Icarus has run (failure notes, bypass off at the operating point). The logic bench runs the same checks on the routed netlist as on the RTL.
     - logic bench (0 failures on the RTL and the routed netlist) and the reset test (0 unknown outputs).
   * - L9
     - At the fast corner the delay line is shorter than 1.5 ns (0.61 times the ss_cold delay at ff_hot in the probe), so the fast check against 1.5 ns is optimistic.
     - low
     - None needed: at the fast corner EN1 arrives 1.016 ns before the 1.5 ns limit, at about 0.48 ns, under 0.61 times 1.5 ns.
     - ``make flow`` at the fast corner.
   * - L10
     - The Liberty corners were not named, and the kit has no library at 125 C.
     - low
     - The plan names ss_n40C_1v60 and ff_n40C_1v95. 125 C is covered at transistor level by the ctrl bench at ss_hot and ff_hot.
     - ctrl_function at every corner.
   * - L11
     - "No reset is released next to an edge that the flop samples" is untrue for the first synchroniser flop.
     - low
     - Reworded in the plan.
     - The plan's section on the control logic.
   * - M1
     - The ripple model leaves out the logic's sampling latency: after CMP falls a burst still runs its PH2 and PH1, and a burst can start one period late (72 mV and 12.8 mV at ff_hot in the reviewer's estimate).
     - medium
     - The ripple model adds the comparator's delay plus one whole clock period to each trip, on the way up and on the way down.
     - Model bench at tt, 1.8 V, 60 uA: level 3.918 V and ripple 88.8 mV, against 3.915 V and 83.2 mV in a regulation run on the transistors at the same point (single runs on the working tree). The model's regulation figures are not compared with transistors at other points.
   * - M2
     - The ceiling of the limited current times the half period is optimistic, and the 60 uA point of the agreement row never reaches it.
     - medium
     - The ceiling takes off the charge of the plates on each CK edge and each on-time starts half an edge late. It is about 240 uA at 1.8 V at every corner, beyond the sweeps (0 to 120 uA), so no point of the datasheet sits on it. Not checked against transistors where it binds.
     - ``make sweeps``: the check point at 120 uA and 1.8 V (tt) agrees within 0.33 %.
   * - M3
     - W and L from the netlist do not give the capacitance at the MIM corner, and the parasitic ratios depend on voltage.
     - low
     - The bench measures one unit of each size at the corner by an AC run of the kit's model and takes the parasitics of the pump node by an AC run of the extracted devices and wires on it, biased at the mid-swing levels of the pump.
     - capacitance_pf printed by the model bench: 62.76 pF at tt, 70.08 pF at the slow corners, 55.83 pF at ff_hot.
   * - M4
     - ``.noise`` of a comparator with positive-feedback hysteresis at balance has no linear operating point.
     - low
     - The noise run biases the input 10 mV below VREF, where the first stage is linear (at balance the hysteresis held it at a gain of 0.03 at ss_cold). The figure is printed as an estimate.
     - noise_estimate_mv_rms printed by the model bench, 0.79 mV to 1.09 mV at the rail.
   * - M5
     - Eqs. 9 to 14 cover the pump alone, so the model's efficiency is optimistic.
     - low
     - The bench measures the static supply current of the bias, comparator, divider and drivers at the corner, and the model adds it. The off-switch leakage found at ff_hot (failure notes) is added as well.
     - Model bench: supply current 273 uA (model) against 270 uA (transistors) at tt, and 352 uA against 370 uA at ff_hot.

Runs outside CI
---------------

Crossings of the specification's ranges (``make crossings``), each block's shortest bench once at slow and cold (ss, -40 C, 1.6 V), fast and hot at the low supply (ff, 125 C, 1.6 V), slow transistors with low resistors and capacitors (ss, -40 C, 1.6 V) and fast transistors with high ones (ff, 125 C, 1.95 V), on schematic netlists of the design in this state. The unregulated bench runs at 1.6 V, the point of its row. These runs and the substrate run below were made with the earlier benches (steps of at most 0.5 ns, a 25 us regulation run, supply current from the sampled waveform) and were not repeated after the benches changed.

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 20 18

   * - Bench (blocks)
     - ss, -40 C, 1.6 V
     - ff, 125 C, 1.6 V
     - ss, -40 C, 1.6 V, low R and C
     - ff, 125 C, 1.95 V, high R and C
   * - ctrl (ctrl)
     - 0 wrong bits, slowest output 1.44 ns
     - 0 wrong bits, 0.92 ns
     - 0 wrong bits, 1.44 ns
     - 0 wrong bits, 0.68 ns
   * - phases (ctrl, nonoverlap, clkdriver)
     - shortest PH 42.8 ns, PD 37.4 ns
     - shortest PH 44.4 ns, PD 39.4 ns
     - shortest PH 42.8 ns, PD 37.3 ns
     - shortest PH 46.1 ns, PD 41.8 ns
   * - unregulated (pump core with its drivers), 1.6 V
     - 0.979 of 3VDD
     - 0.942
     - 0.946
     - 0.955
   * - regulation, 60 uA (whole circuit: bias, divider, comparator, ctrl, pump)
     - 3.906 V, ripple 69.7 mV, stress -28.1 mV, forward bias 244.7 mV, AUX 100.8 %
     - 3.898 V, ripple 72.6 mV, stress -133.7 mV, forward bias 237.2 mV, AUX 100.5 %
     - 3.907 V, ripple 69.8 mV, stress -46.8 mV, forward bias 255.9 mV, AUX 100.6 %
     - 3.903 V, ripple 87.8 mV, stress -455.7 mV, forward bias 372.8 mV, AUX 97.7 %

No block stops working at a crossing, and every row that these runs print is met there except the well forward bias, which is open at every corner. No new row is needed. The phase sweeps at the two crossings of passives against transistors ran after the CI run, on the same design.

The same crossings (``make crossings``) were run again on the drawn core, with the extracted pump core and the wire loads of the timing cells, on the working tree of the commit "Give the two well rows the records of their attempts as files", whose circuits and benches are those of the CI run in the README (steps of at most 2 ns, a 12 us regulation run at 60 uA). The phase sweep at ff_hot itself (1.95 V, low resistors and capacitors) gave a shortest PH of 45.3 ns and a shortest PD of 42.0 ns in the same state.

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 20 18

   * - Bench (blocks)
     - ss, -40 C, 1.6 V
     - ff, 125 C, 1.6 V
     - ss, -40 C, 1.6 V, low R and C
     - ff, 125 C, 1.95 V, high R and C
   * - ctrl (ctrl)
     - 0 wrong bits, slowest output 1.73 ns
     - 0 wrong bits, 1.03 ns
     - 0 wrong bits, 1.73 ns
     - 0 wrong bits, 0.73 ns
   * - phases (ctrl, nonoverlap, clkdriver)
     - shortest PH 41.4 ns, PD 36.9 ns
     - shortest PH 43.4 ns, PD 38.3 ns
     - shortest PH 41.4 ns, PD 36.9 ns
     - shortest PH 45.3 ns, PD 42.4 ns
   * - unregulated (drawn core with its drivers), 1.6 V
     - 0.995 of 3VDD
     - 0.967
     - 0.996
     - 0.968
   * - regulation, 60 uA (whole circuit)
     - 3.910 V, ripple 54.9 mV, stress -222.0 mV, forward bias 261.1 mV, AUX 102.7 %
     - 3.898 V, ripple 72.4 mV, stress -165.0 mV, forward bias 196.6 mV, AUX 103.0 %
     - 3.907 V, ripple 72.4 mV, stress -198.7 mV, forward bias 288.8 mV, AUX 101.4 %
     - 3.904 V, ripple 76.7 mV, stress -217.5 mV, forward bias 269.0 mV, AUX 100.6 %

No block stops working at a crossing on the drawn core either, and every row that these runs print is met there except the well forward bias, which is out of reach. The efficiency at ff, 125 C, 1.95 V with high resistors and capacitors is 39.95 %. The efficiency row is held at 1.8 V, and one more run of that crossing at 1.8 V, 60 uA gave 43.7 % (ripple 83.3 mV, stress -249.3 mV, AUX 99.8 %). No new row is needed.

Substrate current (``make substrate``): the startup bench at ss_cold with the kit's vertical PNP (sky130_fd_pr__pnp_05v5) across the two junctions with the largest forward bias in start-up, collectors to the substrate.

The run at ss_cold (schematic, the design of the final CI run) gives, from EN rising at 1 us to the end at 35 us:

.. list-table::
   :header-rows: 1

   * - Junction
     - PNP
     - Peak collector current (1 ns or more)
     - Mean collector current
   * - stage-1 pump node PB over OUT1 (902 mV in the startup bench)
     - W3p40L3p40, 11.6 um2 emitter
     - 51.7 uA, at 1.58 us, in the first kicks
     - 77.8 nA
   * - stage-2 gate node GA over its restore well on PA
     - W0p68L0p68, 0.46 um2 emitter (about four times the drain)
     - 0.92 uA
     - 1.06 nA

The bench first took the collector current with the wrong sign, so the figures that the run printed were negated and its peaks were the displacement currents of the collector junction (up to 6.6 uA). The figures above are read again from the run's waveform with the sign corrected, and the bench has been corrected since. The pump-node junction injects about 50 uA into the substrate for a few nanoseconds at each of the first kicks after enable, which the substrate taps around each stage must collect, and the restore junctions inject a thousand times less.

Falling rail (``make interruptions``): the clock-stop bench at tt and ss_cold, 60 uA, with the clock held low or EN held low for 20 us from 4.08 us, on schematic netlists of the design of the final CI run. Figures are taken over the stop, except the level after the pump has run again for 12 us.

.. list-table::
   :header-rows: 1

   * - Corner, case
     - Stage output below its input
     - Pump p+ over its well
     - Stress over VDD
     - VOUT when the stop ends
     - Recovery to 2 %
     - Final level
   * - tt, clock low
     - 639.5 mV
     - 757.1 mV
     - -166.9 mV
     - 1.845 V
     - 6.66 us
     - 3.913 V
   * - tt, EN low
     - 584.8 mV
     - 839.8 mV
     - -167.0 mV
     - 1.766 V
     - 7.44 us
     - 3.910 V
   * - ss_cold, clock low
     - 852.5 mV
     - 901.4 mV
     - -42.6 mV
     - 1.667 V
     - 8.80 us
     - 3.911 V
   * - ss_cold, EN low
     - 494.8 mV
     - 957.2 mV
     - 25.4 mV (MIA of stage 1, bulk to source)
     - 1.554 V
     - 10.14 us
     - 3.913 V

The pump recovers from every case. The stage order, the stress at ss_cold with EN low and the forward bias fail, as the review's case C1 predicts, and both cases are open items.

The same four runs on the drawn core (extracted pump core with the OUT1 reservoir and 60 pF pump capacitors, other blocks schematic, on the working tree of the commit "Give the two well rows the records of their attempts as files", whose circuits are those of the CI run in the README):

.. list-table::
   :header-rows: 1

   * - Corner, case
     - Stage output below its input
     - Pump p+ over its well
     - Stress over VDD
     - VOUT when the stop ends
     - Recovery to 2 %
     - Final level
   * - tt, clock low
     - 697.7 mV
     - 722.1 mV
     - -372.7 mV
     - 1.688 V
     - 7.00 us
     - 3.912 V
   * - tt, EN low
     - 621.8 mV
     - 831.7 mV
     - -186.4 mV
     - 1.766 V
     - 7.04 us
     - 3.909 V
   * - ss_cold, clock low
     - 745.9 mV
     - 898.4 mV
     - -220.9 mV
     - 1.772 V
     - 8.18 us
     - 3.909 V
   * - ss_cold, EN low
     - 286.9 mV
     - 950.3 mV
     - -221.0 mV
     - 1.554 V
     - 9.48 us
     - 3.904 V

The reservoir removes the stress at ss_cold with EN low (25.4 mV over VDD before, -221.0 mV now) and lowers the stage order there, but at tt the stage order is 36 mV to 58 mV worse, as R7 predicts, and the forward bias is unchanged. Both falling-rail cases stay open items.

Runs with the routed control logic
----------------------------------

The same runs again with the control logic as the flow's routed netlist, event-driven in Icarus (extracted pump core, other blocks schematic), on the working tree of the commit "Start the event-driven logic at its reset levels (BYP complemented inside Icarus), add the model's sweep plots and the ripple plot script, and record the first CI run with the routed logic", each held to cores of its own while CI ran on two others. The phase sweep (``make phases``, ten runs a corner, one for each fall of CMP) gives a shortest PH of 41.4 ns and a shortest PD of 37.0 ns at ss_cold, and 45.4 ns and 42.1 ns at ff_hot, so no phase is cut short. The clock-stop bench (``make interruptions``):

.. list-table::
   :header-rows: 1

   * - Corner, case
     - Stage output below its input
     - Pump p+ over its well
     - Stress over VDD
     - VOUT when the stop ends
     - Recovery to 2 %
     - Final level
   * - tt, clock low
     - 664.4 mV
     - 743.6 mV
     - -183.9 mV
     - 1.808 V
     - 6.38 us
     - 3.911 V
   * - tt, EN low
     - 618.7 mV
     - 831.4 mV
     - -185.3 mV
     - 1.766 V
     - 7.02 us
     - 3.908 V
   * - ss_cold, clock low
     - 745.9 mV
     - 898.4 mV
     - -217.7 mV
     - 1.743 V
     - 8.28 us
     - 3.904 V
   * - ss_cold, EN low
     - 287.6 mV
     - 950.3 mV
     - -217.7 mV
     - 1.554 V
     - 9.48 us
     - 3.901 V

Against the hand netlist of the logic, the stage order and the forward bias move by at most 34 mV. The stress at tt with the clock held low rises from -372.7 mV to -183.9 mV, still below VDD, and the others move by at most 4 mV. Both falling-rail cases stay open items.

Power-up before enable
----------------------

.. list-table::
   :header-rows: 1

   * - Case
     - Finding
     - Response
   * - EN 2 us after a 100 ns supply ramp (outside CI)
     - settling 23.2 us at ss_cold; clock-driver bias and bypass gates still settling
     - EN held low 15 us after the ramp; the startup bench starts there
