# Design failures

Each note gives what failed, the cause and the fix. Figures name the run that showed them.

## Restore device halved the gate swing

A restore device of W=2 L=0.35 (MRA, MRB) gave back the AUX step that arrives when BS falls while the pump node is still high. The swing fell to about half, and the open-loop output at ss_cold with no load fell to 4.05 V (pump-core block bench with stand-in clocks, 1.6 V). The restore devices are now W=0.42 L=1, weak enough to keep the step but still able to pull the gate to the pump node within a half period.

## Bootstrap fall taken from the held CK target

With BS switched from the delayed phase instead of from the CK node, BS fell while the current-limited CK and the pump node were still high, which cost part of the gate swing. In the same block bench, switching BS when CK crosses mid-rail raised the open-loop output from 4.42 V to 4.73 V at ss_cold and from 4.98 V to 5.32 V at tt. The clock driver takes BS from its CK node.

## Comparator hysteresis from cross-coupled loads alone

A first stage whose hysteresis came only from cross-coupled loads was too slow and lost its hysteresis when hot. At 5 mV overdrive the tt delay was 110 ns to 190 ns, and the hysteresis fell to 0.2 mV to 0.6 mV at ss_hot and ff_hot, partly because the input pair left saturation with the tail near 1 V (comparator block bench, outside CI). A current of about 60 nA from NBIAS is now steered into the load of the side that lost, switched by the output, and the cross-coupled loads stay at 0.65 of the diode size for gain. The block bench gives 2.5 mV to 3.1 mV of hysteresis and 52 ns to 60 ns of delay over the four corners, with the comparator and bias drawing 5.1 uA to 7.7 uA.

## Pump device stress at the restore devices

The stress rows were missed at every corner (418.0 mV to 829.5 mV over VDD while regulating, CI signoff run of 2026-12-25). The largest pair was the drain junction of MRA or MRB on the gate node, which sits the gate swing S below the stage well, and the technique needs S above VDD. The restore devices now sit in n-wells of their own on PA and PB, and the gate clamps are 5 V NMOS diodes from IN in the substrate. A probe of the regulation bench at ff_hot, 1.95 V, 60 uA then gave -468.9 mV, and the startup bench at ss_cold -93.8 mV. The figures of the final CI run are in the README.

## Wells forward-biased at rest and in start-up

From enable with the rail at rest, a p+ junction sits 602.5 mV to 994.0 mV above its well (startup bench, CI signoff run of 2026-12-25). While the pump is off, each stage output reaches the rail only through the p+ to n-well junctions. A bypass from VDD that holds each stage output near its input until pumping lifts it is not built yet.

## Regulation lost in one mismatch sample

In mismatch sample 5 at tt with 60 uA the output rose to 4.12 V (CI signoff run of 2026-12-25). The kit cell netlists give their transistors no diffusion areas, so a storage node inside a kit flop holds only a few fC, below ngspice's charge tolerance (chgtol, 1e-14 C). At the regulation bench's 0.5 ns step a clock edge passes in one step, and the solver can settle the latch in the wrong one of its two states. Which flop is hit depends on the mismatch draw. In a rerun of sample 5 on the revised stage, EN2 alternated at every rising edge with CMP at 0 V and the output averaged 4.870 V. The same 3 us were clean with the largest step at 0.05 ns, and gave 10 wrong EN2 bits in 30 edges at 0.5 ns.

The control logic now uses a flop of its own (ctrl_flop in spice/ctrl.spice), static and unratioed, with 2 um2 of gate to each rail on every storage node. Over the 10 samples the output is then 3.895 V to 3.935 V, and sigma over mean is 0.0029 (probe of vout_regulated_mismatch at tt, 60 uA). The ctrl bench gives 0 wrong bits over 50 mismatch samples. Global chgtol=1e-16 also cured the sample, but made each regulation run about 40 % longer, so it is not used.

## AUX late at the kick

In some cycles at ff_hot with 1.95 V and at ss_cold with 1.8 V and 60 uA, BS started to rise while AUX was still near 0 V (CI signoff run of 2026-12-25, down to 0.14 % of VDD). Two causes were found. Kit flops in the control logic settled wrong (see the mismatch note above), so EN1 was missing in some bursts and the B branch ran twice as often as A (83 and 197 bootstrap steps in a probe at ff_hot, 1.8 V, 60 uA), which left CKA idling near 0.8 V above the BS threshold. And BS followed CK through plain inverters, so it chattered on a slow CK. BS is now a latch set once per phase and cleared by the pull-down enable, and ctrl uses its own flop. A probe of the same point then gave 98.4 % (``aux_at_kick_pct``).

## Runt pulse on PD at ff_hot

The phase sweep at ff_hot gave a PD pulse of only 1.4 ns (``make phases``, 2026-12-25), because BS followed the slow, current-limited CK through plain inverters. With BS latched once per phase and the pull-down enable latched too, the shortest PD pulse is 39.4 ns at ss_cold and 42.0 ns at ff_hot, and the shortest PH pulse 42.8 ns and 46.1 ns (phase sweep on the revised driver).

## Clock driver mirror kicked NBIAS

A first clock driver mirrored NBIAS straight into a 780 um device with series switches. NBIAS moved by about 40 mV on every edge, because the mirror's gate charge changes when its drain collapses behind the open switch, and NBIAS also biases the comparator. An isolation resistor stopped the kick but raised the driver's current by up to 1.7 times. NBIAS now drives only four small gates (0.5 uA), which set local PMOS and NMOS diode stacks with decoupling, and the large output mirrors hang on those local nodes (clock driver block bench, NBIAS steady within 0.1 mV).

## Clock driver overhead above budget

The pair of clock drivers draws about 15.5 uA of its own at tt, 1.8 V (12.3 uA a driver at ff_hot), against the 10 uA share of the efficiency budget (clock driver block bench). Most of it goes into the 60 um pull-up switch gate, the BS output stage sized for a 20 pF bootstrap capacitor, and the phase delay chain. The bootstrap capacitor is 2.7 pF, so the BS stage can be made smaller. Efficiency still meets its row (44.5 % to 58.8 % in the CI signoff run of 2026-12-25).

## Logic PMOS leakage at ff_hot

With minimum-length PMOS in the driver logic, each parked clock driver drew 4 uA at ff_hot. The logic PMOS are now L=0.18, which brings it under 1 uA a driver.

## Level-shifter current above budget

The level shifters and the BS loads they put on the clock drivers draw about 23 uA at tt with 1.8 V, against 15 uA in the efficiency budget (pump-core block bench with stand-in clocks). Each level shifter draws 3.5 uA from VDD and each BS driver delivers 7.9 uA. The bootstrap capacitor (2.7 pF) and the aux capacitors (0.15 pF) are already at the size that the gate swing needs, so the saving has to come from the BS stage of the clock driver.

## Gate clamp conducts at ff_hot

The HVT diode clamps that held each gate node near its stage input sat 0.85 V to 1.1 V from IN at ff_hot and conducted in regulation. Hung from IN inside the restore well on PA, their p+ source was also forward-biased whenever PA fell below IN (0.34 V in a probe at ff_hot, 1.95 V, 60 uA). The clamps are now nfet_g5v0d10v5 diodes from IN (W=0.42 um, L=2 um), 0.8 V to 1.4 V at 0.3 uA with body effect over the corners (device probe), with no p+ diffusion. A longer clamp (L=8 um) gave no better figure at ff_hot (well forward bias 747 mV against 595 mV, probes at ff_hot, 1.95 V, 60 uA).

## Gate node above its restore well on the rising step

With the restore device in a well on PA, a p+ diffusion on GA is forward-biased whenever GA sits above PA. AUX rises first so that MIA is off before PA is kicked, and GA then waits at its restored level minus the bootstrap step while PA is still at IN. The attempts, each a probe of the regulation bench at the point named:

| Attempt | ff_hot, 1.95 V, 60 uA | ss_cold, 1.6 V, 60 uA |
|---|---|---|
| Restore wells on PA and PB, HVT clamps from IN | 622 mV (GB2 over PB2) | |
| Larger aux and bootstrap capacitors (3 and 20 units), NMOS clamps | 800 mV | 879 mV |
| BS latched, cleared by the pull-down enable | 595 mV | 246 mV |
| BS set one or two delay pairs later | 750 mV, 746 mV | |
| Restore device W=2 um, L=0.5 um instead of W=0.42 um, L=1 um | 319 mV (PA2 over OUT2), restore wells lower | 245 mV (PA2 over OUT2), restore wells 110 mV |
| Restore device W=4 um, L=0.35 um | 392 mV | |

The weak restore device was chosen when BS fell after the pump node, so that it would not give back the AUX step. With BS cleared by the pull-down enable, that step and the fall of PA now start together, and a restore device five times as strong pulls GA down to PA within about a nanosecond. At ff_hot, 1.8 V, 60 uA the restore wells then stay at 208 mV or less, and the worst junction becomes the kicked pump node (below). A still stronger device (W=4 um) gave worse figures (485 mV at ff_hot, 1.8 V, 60 uA against 254 mV), so W=2 um, L=0.5 um is kept.

## Kicked node over the stage well

A kicked pump node rises above OUT whenever its output switch is still off, because the other CK has not yet fallen. A fall three times as fast as the rise (pull-down mirror of 516 units instead of 172) brought the forward bias at ss_cold, 1.6 V, 60 uA from 854 mV to 347 mV, but at ff_hot, 1.95 V, 60 uA it raised the ripple to 160 mV, the stress to 108 mV over VDD and the supply current from 306 uA to 376 uA, with 618 mV of forward bias. A fall twice as fast gave 148 mV of ripple and 141 mV of stress there. At ff_hot each CK swings only about 1 V in a phase, and a fast fall then empties the pump node into MIA before the other node can deliver. The fall keeps its current limit.

The worst remaining case is the park at the end of a burst: the last PH1 ends, CKA rises and kicks PA, but CKB stays high, so MOA never turns on and PA floats above OUT (254 mV at ff_hot, 1.8 V, 60 uA with the stronger restore device). Letting the PH2 driver also fall while both phases are low, so that a burst parks with CKB low, made it worse: 619 mV at ff_hot, 1.95 V, 60 uA, 642 mV at ss_cold, 1.6 V, 60 uA, 751 mV at tt, 1.8 V, 60 uA, AUX at the kick down to 33 % of VDD, and 129 mV of stress over VDD in start-up. Its cause was not traced, and the change was taken out.

## BS set while CK idles above the threshold

At ff_hot a current-limited CK may not fall below the BS threshold in its low phase (CKA idled at 0.79 V to 0.85 V with a threshold near 0.84 V at 1.95 V). BS, set by CK above the threshold with PH low, then rose at the instant PH fell, together with the first step of AUX, and AUX was only 1.71 V at the kick. In a CI run on a clean clone of that design state, stopped before its end, the row ``aux_before_kick`` was missed at tt, 1.95 V, no load (87.6 %), with 54.5 mV of stress over VDD on MOA of stage 1 in the same burst. BS is now set only while the pull-up of its CK is on, which starts a delay after PH falls. A probe of the same point then gave 98.6 % and 442 mV below VDD.

A first try gated the set with the delayed PH instead. While the delayed copy of PH was still low after PH rose, the set then overrode the clear from the pull-down enable, which held BS up for several nanoseconds after the fall of CK had started. Both tries were first judged at ff_hot, 1.8 V, 60 uA with the kit flops still in ctrl (35.2 % and 36.1 % efficiency), where the flop failure above had already dropped EN1 in some bursts. With ctrl fixed, the gate on the pull-up costs nothing measurable: 42.4 % against 42.5 %.

## Latch nodes below the charge tolerance

The charge-tolerance problem of the kit flops also applies to small latches of our own. The BS latch and the pull-down enable latch of the clock driver therefore carry 2 um2 of gate to each rail on their storage nodes, as the ctrl flop does.

## Reset released at the edge it samples

EN2, armed and READY were reset by the synchronised enable, which rises just after the same clock edge at which they sample, so their first value was a race. Every flop of ctrl is now reset by EN and qualified through its D input by the synchronised enable.

## Ctrl-only bench missed the failure

At a 0.1 ns step the first ctrl-only bench never showed the flop failure. It now lets the step reach 0.5 ns, as the regulation bench does, and the kit-flop ctrl fails 6 of 10 mismatch samples there. Its checker ends each window 1 ns before the next edge, because at a 0.5 ns step an output starts to move in the step in which the clock crosses mid-rail, which had given 8 to 20 false wrong bits a sample.

## Supply current read low from the sampled waveform

The regulation bench averaged the supply current from its samples on the 0.5 ns result grid. The current spikes at every clock edge are shorter than the grid, so the average missed part of their charge. In the regulation bench at tt, 1.6 V, no load, between bursts (3 us to 10 us), the samples gave 8.65 uA and the charge that the simulator integrates gave 10.56 uA, with the same 0.5 ns step. In one run at tt, 1.8 V, 60 uA, the samples gave 57.7 % efficiency and the integrated energies 57.2 %. The no-load supply current and the efficiency of earlier runs were therefore optimistic. The bench now integrates the supply charge, the supply energy and the load energy on capacitors inside the simulation, and the figures are their rates over whole burst periods. The integrated charge between bursts agreed within 0.1 % between steps of 0.5 ns and 2 ns.

## Step limit too long for the driver latches

To shorten the CI run, the step limit was raised from 0.5 ns to between 2 ns and 20 ns in 5 us of the regulation bench at tt, 1.8 V, 60 uA, against a reference at 0.1 ns. Up to 10 ns the figures stay within 1 % of the reference. At 20 ns, AUX was at 18 % of VDD at one kick and the well forward bias read 617 mV, because the latches of the clock driver settled wrong in a single step. The benches use 2 ns.

## Bypass too late for a falling rail

With the rail charged and 60 uA of load, EN held low for 20 us puts OUT1 585 mV above VOUT, and a clock held low for 20 us puts it 639 mV above (clock-stop bench, tt). Both CKs park high, OUT1 rises by about 0.5 V, and the load pulls VOUT below OUT1 about 4 us later. The bypass of stage 2 engages only once VOUT is within one threshold of a 5 V PMOS above VDD, about 10 us later, and with a stopped clock BYP never rises at all. A clock watch that raises BYP was planned and reviewed, and it was not built because of this. Releasing BG2 as soon as BYP rises would lift OUT1 to VOUT and over-stress stage 1. The case stays open.

## Comparator bypass not landed

A bypass gated by a comparator of OUT against IN fixes the late bypass above. While BYP is high, a 5 V reference diode from IN sets the gate of MBU, which outruns the BG sink only while OUT is above IN, and an override holds BG at OUT while BYP is low. A clock watch makes a stopped clock act as EN low. Four versions were run in the clock-stop bench.

| Version | Stage output below its input | Stress beyond VDD over the stop |
|---|---|---|
| 1 uA BG sink and 0.5 uA reference in each stage | 3.4 mV to 17.8 mV, every corner | 440 mV at ss_cold, EN low, 60 uA: the currents drew OUT1, which floats, down to 2.09 V within a microsecond, under the parked stage-2 node at 4.1 V |
| stage 1's sink through BG2, 50 nA references, MBU 20 times MBR | 10.0 mV to 21.6 mV | -59.6 mV at ss_cold, EN low, 60 uA, but 54.4 mV at ss_hot with the clock stopped; with no load, OUT1 still sinks while VOUT stays up (found in review) |
| the same with VOUT discharged at 40 uA until stage 2 engages | 35.0 mV at most (CI run of the branch commit) | 64.8 mV at ss_hot with the clock stopped (OUT1 lifted past 2VDD by the kicked stage-1 nodes at 125 C), 76.1 mV at ss_cold with EN low and no load (MIA2 drain to source under the kicked stage-2 node) |
| 20 nA references and MBU of 100 um | not reached | the operating point failed at ss_cold and ss_hot |

The third version went through the whole CI configuration with eight clock-stop runs added. Every row of the specification held, but the project's own stress row for regulation failed at ss_cold, 1.6 V, no load with 7.8 mV, against -16.6 mV on this design. The same point gave -7.6 mV without the discharge path and 6.5 mV without the clock watch, so the row sits within about 25 mV of its limit there, and devices that carry no current while pumping move it by changing the burst timing. Stage 1 lifts OUT1 to nearly 2VDD at light load at ss_cold, where the kick is nearly ideal, so this row has little margin in any version. The comparator bypass is kept on a separate branch and is not in this design. The parked pump nodes, which cause the remaining stress over a stop, need a park with both CKs low, which the clock drivers cannot give yet.


## Park in PH2 not landed

The third attempt at the falling rail parks the pump in PH2 (CKA high, CKB low) while EN is low, on top of the comparator bypass and the clock watch of the second attempt. In that state each stage has its kicked node joined to OUT through MOA and its other node refilled from IN, so no pump node floats above a well, and OUT1 carries about 160 pF instead of 1 pF. The VOUT discharge path of the second attempt was left out. Small 5 V PMOS devices from PA and PB to OUT, gated by BG, let the pump nodes follow a bypassed stage output down, and the clock watch was made three times faster. It was built on a separate commit in five versions and run with the clock-stop bench lengthened to a 30 us stop, so that the rail falls all the way to VDD at 60 uA. Figures are from single runs of each bench on schematic netlists (signoff sim), stage order as the largest amount by which a stage output sits below its input.

| Version | Falling rail | Other rows |
|---|---|---|
| Park held until EN returns, reference always on | stage order 17.7 mV to 39.8 mV at the four corners with the clock stopped at 60 uA, watch 0.53 us to 0.60 us | stress at ss_cold, 1.6 V, no load 287 mV beyond VDD in regulation: the always-on 50 nA reference of stage 2 drains OUT1, which floats between bursts |
| Reference fed only while BYP is high and held at 0 V otherwise | ss_cold, clock stopped at 60 uA: stage order 40.6 mV, stress -121 mV, forward bias 350 mV; EN low, no load: stress -147 mV, forward bias 144 mV | regulation at ss_cold, 1.6 V, no load back to -60 mV; start-up stress at ss_cold 119 mV beyond VDD |
| The same, PARK following EN without the synchroniser | ss_cold, clock stopped at 60 uA: stage order 42.2 mV, but 62.6 mV of stress as the watch ends a held PH1 and the park starts a PH2 with no gap | start-up stress 84 mV at ss_cold and 65 mV at ss_hot (-12.4 mV and -66.9 mV in this design) |
| Park only while stage 1 is not bypassed | EN low with no load met at the four corners (stress -71 mV to -572 mV, forward bias 99 mV to 197 mV); with the clock stopped at 60 uA the park released and resumed as each last kick lifted OUT1 above VDD again, stage order 313 mV at ss_cold | start-up stress met at the four corners, -40.6 mV to -285.9 mV |
| Park latched, released once stage 1 is bypassed | the release kicks both PB nodes into the rail faster than MBP2 passes the charge on, stage order 246 mV at tt and 208 mV at ff_hot, and at ss_cold and ss_hot the measurement found the rail not yet settled within 2 % at the end of the run, so those runs gave no figures | start-up stress -28.1 mV at ss_cold, regulation stress at ss_cold, 1.6 V, no load -33.1 mV |

Two findings came out of these runs. A start-up from the park is a start-up in which CKB first rises and kicks both PB nodes while OUT1 is still at VDD, and on this design's start-up sequence it put MIA of stage 2 up to 119 mV beyond VDD at ss_cold (an OUT1 dip below VDD pulls GA2 down through its clamp, and OUT1 then springs back). A park that holds until EN returns would therefore meet the same start-up in a restart from a fallen rail (reasoned from the start-up runs, not run as a restart), and a park that releases early brings the kick into the falling rail instead. The start-up dip of OUT1 below VDD is the same one that keeps the forward bias from enable open. Until the start-up sequence avoids it, the falling rail stays open, and the attempt is kept on a separate branch.

The first runs also showed three faults that a later attempt must avoid. A reference that is switched off drifts above its stage input (REF2 at OUT1 + 0.04 V), and when BYP rises MBU of stage 2 loses to the sink until REF has settled at 50 nA, so MBP2 turned on with VOUT 1.2 V above OUT1 (ss_cold, clock stopped, 60 uA, 158 mV of stress). Holding REF at 0 V while BYP is low, with the reference fed through a switch, makes the comparator start on the safe side. A bench that starts in the park from an operating point must set every pump node and the bootstrapped level-shifter node, because the operating point leaves floating nodes where the solver puts them: a stage-1 pump node at 2.68 V instead of VDD was kicked to 4.2 V at the first edge and latched stage 2's bypass on, and an un-bootstrapped AUXA made the first PH1 too weak (905 mV and 131 mV of stress in those runs, both from the bench).

## Forward bias left after the OUT1 reservoir

The reservoir on OUT1 was meant to remove the dip of OUT1 below IN at enable, which the plan named as the root of the forward bias from enable. It did remove the dip's effect on the stress (start-up at ss_cold: -12.4 mV before, -147.0 mV after), but the forward bias from enable stayed at 888 mV to 906 mV at ss_cold with 20 pF or 40 pF, against 901 mV without (single startup runs on schematic netlists, design review, repairs before the layout). The worst junction is the stage-1 pump node PB over OUT1 at the first kicks, when each kicked node rises nearly VDD above an OUT1 that is still near IN. That is the start-up regime of the stage and not a floating OUT1, so no capacitor on OUT1 can reach it.

Both well rows now carry their records in `out_of_reach`, with these attempts:

| Row | Attempt | Figure | Note |
|---|---|---|---|
| regulating | restore wells, BS latch, restore device W=2 um L=0.5 um | 319 mV at ff_hot, 1.95 V, 60 uA | gate node above its restore well |
| regulating | CK fall three times as fast | 347 mV at ss_cold, but 618 mV, 160 mV ripple, 108 mV stress at ff_hot | kicked node over the stage well |
| regulating | burst parked with CKB low | 619 mV to 751 mV | kicked node over the stage well |
| regulating | 20 pF reservoir on OUT1 | 420 mV against 468 mV at ss_cold, 1.95 V, 60 uA | this note |
| from enable | stage bypass held through the first PH1 | 590 mV to 902 mV over the corners | wells forward-biased at rest and in start-up |
| from enable | stronger restore device | worst junction moved to PB1 over OUT1 | gate node above its restore well |
| from enable | 20 pF and 40 pF reservoir on OUT1 | 906 mV and 888 mV at ss_cold | this note |

The substrate run on the extracted core (`make substrate`, ss_cold, the startup bench with the kit's vertical PNPs at the two worst junctions, 35 us) gives a peak collector current, held for 1 ns or more, of 121.2 uA at the stage-1 pump node (187 uA at its highest sample, 1.58 us) and 5.6 uA at the stage-2 gate node. Both fall below 10 uA within 1 us of enable, and the means over the run are 20.6 nA and 1.4 nA. The p-tap rings around each stage are drawn to collect this current. No run models the substrate resistance between a junction and its ring, so the voltage that the current raises in the substrate is not known.

## Model high at ff_hot

The first cut of the model took its switches as ideal when off. At ff_hot it put the unregulated output at 60 uA and 1.8 V 167 mV above the extracted transistors (3.33 %, over the 3 % of the agreement row) and the supply current at 270 uA against 370 uA, while it agreed within 0.9 % at tt, ss_cold and ss_hot. At ff and 125 C one off switch (pfet_01v8_lvt, W = 40 um, L = 0.35 um, gate and well at its source) leaks 21.9 uA with 1.8 V across it, against 4.6 uA at tt and 125 C and 40 nA at tt and 27 C (single-device DC runs). In each stage one input switch and one output switch are off at any time, and the two leak about 41 uA, which loads the stage like output current. The model bench now measures the off-state current of the extracted switch over the voltage across it, and the model adds it to each stage's load and to the supply current. The same run at ff_hot then gave 0.46 % (5.020 V against 4.997 V) and 352 uA against 370 uA, and tt stayed at 0.47 %.

## Event-driven logic slow under XSPICE's trtol, and not restartable

The first regulation run with the routed logic in d_cosim took 277 s at tt, 1.8 V, 60 uA, against 112 s with the hand netlist, because ngspice lowers trtol to 1 wherever an XSPICE device is present. `set xtrtol=7` in the configuration keeps the default (139 s, figures within 1 mV and 0.2 % of efficiency). The phase sweep bench then failed at every point after the first, because a d_cosim run in Icarus cannot be started again after `reset` ("This VVP simulation has already run and can not be reused"), and the bench swept the CMP fall with alterparam and reset in one ngspice run. It now runs one fall a run, and `make phases` sweeps the fall as ten runs.

## Bypass off at the operating point with the event-driven logic

The first CI run with the routed logic in d_cosim settled from enable in 13.6 us at ss_cold (10.4 us before) with 1014 mV of forward bias from enable (895 mV before). d_cosim's outputs are 0 while ngspice finds the operating point, before Icarus has applied the reset, so BYP, whose output copy is an inverter fed with the complement, started low. The stage bypasses were then off at the start of the startup bench, and BG2 had to fall through its 50 nA sink after the reset, so VOUT sat at 0.04 V instead of near VDD when EN rose. The generated module that d_cosim runs now complements BYP inside Icarus, so every output sits at its reset level at the operating point. A startup run at ss_cold then gave 10.38 us and 869 mV. A run with the logic's delay raised from 0.4 ns to 1.2 ns, before the fix, gave the same 13.6 us and 1014 mV, which ruled out the logic's delay.

## Start-up burst inside the regulation window

With the event-driven logic started at its reset levels, the comparator came out of the operating point in the other state at tt, 1.95 V, no load, so the first burst after enable came at 2.12 us instead of 0.42 us. The regulation bench measured from the first burst start after 2 us, so its window took in that first burst, in which stage 1 refills OUT1 from its .ic level. It read 105.7 mV of stress over VDD and 888 mV of forward bias, a start-up event, in the 2-core CI run of the commit "Start the event-driven logic at its reset levels". The bench now also leaves out the first burst after enable. Measured again from the same waveform, the point gives -322.5 mV and 339.4 mV, and every other point of that run keeps its window.

## Event-driven logic not found under a folder with capitals

A CI run in a folder made by mktemp (/tmp/tmp.bxXCeroD3g) lost every whole-circuit run: Icarus could not open build/netlist/ctrl.vvp, because ngspice folds d_cosim's sim_args to lower case and the absolute path held capitals. The earlier CI folders were all lower case, so it had not shown. The generated subcircuit now names the file from the run folder, six levels below the project's root where signoff runs every simulation, and the generator refuses a path that is not lower case inside the project. A simulation run in another folder (signoff sim --out elsewhere) cannot find the logic and fails.

## Settling missed when EN follows a fast supply ramp

The startup bench started from the DC operating point with EN low, in which the bypass gates, the bias nodes and the rail are already at rest. Started instead from 0 V, with VDD and the supply of the clock and enable buffers and of the IBIAS source rising in 100 ns and EN raised 2 us after the ramp, the whole circuit settled in 23.2 us at ss_cold and 21.9 us at ss_hot, beyond the 20 us of the settling row. Two parts of the IP are still slow after a fast ramp. The bypass gates BG1 and BG2 are lifted to about 0.59 V by coupling and fall only through their 50 nA sink, so the rail reaches VDD less 48 mV (60 uA through the bypasses) about 6 us after the ramp at ss_cold. The bias of the two clock drivers settles later: PB, on 32 MOS capacitors of 5 um by 5 um, is pulled down by the NBIAS mirror, and NBH, on 24 such capacitors, is then charged through a stack of three PMOS of W = 1 um and L = 0.5 um. At ss_cold NBH is at 0.05 V 6 us after the ramp, 0.76 V after 12 us and 0.79 V after 16 us (one power-up run with EN held low and every node voltage written each 100 ns, outside CI). Until then the CK pull-downs carry little current, the pump delivers less than the load, and VOUT sags after enable before it climbs. Raised 4 us to 8 us after the ramp, EN also put the start-up stress at ss_hot 14 mV to 19 mV over VDD.

The runs, each a `signoff sim` of the power-up startup bench on the working tree (outside CI), with EN raised the given time after the 100 ns ramp and the run long enough after enable for 10 us of final level after settling:

| EN after the ramp | ss_cold: VOUT at EN, settling, stress | ss_hot: VOUT at EN, settling, stress |
|---|---|---|
| 2 us | 0.434 V, 23.18 us, -106.6 mV | 0.754 V, 21.94 us, -4.6 mV |
| 4 us | 1.447 V, 20.68 us, -59.6 mV | 1.466 V, 18.42 us, +18.7 mV |
| 6 us | 1.551 V, 17.80 us, -54.9 mV | 1.544 V, 15.68 us, +17.5 mV |
| 8 us | 1.552 V, 15.12 us, -50.9 mV | 1.546 V, 13.04 us, +14.1 mV |
| 10 us | 1.552 V, 12.42 us, -60.8 mV | 1.546 V, 10.90 us, -14.2 mV |
| 12 us | 1.552 V, 10.68 us, -96.7 mV | 1.546 V, 10.18 us, -27.8 mV |
| 16 us | 1.552 V, 10.34 us, -100.7 mV | |

With EN 2 us after the ramp, tt settled in 19.40 us and ff_hot in 15.80 us. The settling row holds at ss_cold from a wait of about 5 us and the stress row at ss_hot from about 9 us. The IP now states that EN stays low for at least 15 us after VDD has reached 1.6 V, and the startup bench starts from 0 V with no initial condition and raises EN 15 us after the ramp, so every CI run holds the start-up from that state. The circuit is unchanged.
