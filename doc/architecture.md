# globoost pump stage, revised

This is the project's own plan for the pump stage, its wells, its bypass, the edge sequence of the clock drivers, the core's capacitors, its layout, the synthesised control logic and the model. It replaces the plan's section on the faults shown by the first whole-circuit runs. Everything else in the plan stands: the blocks, the clocking, the regulation loop and the corners.

## What the first runs showed

The first schematic runs at the four corners (CI signoff run of 2026-12-25) met every output row but broke the rule of the technique in three places, and a probe of the regulation bench at ff_hot, 1.95 V, 60 uA adds a fourth.

| Case | Figure | Cause |
|---|---|---|
| Restore and clamp drains on GA in the well at OUT | 418 mV to 830 mV beyond VDD, every regulation point | GA falls the gate swing S below OUT, and S must exceed VDD |
| p+ over the stage well at rest and in start-up | 602 mV to 994 mV | only the junctions carry the load current from VDD while the pump is off |
| Kicked pump node over its well in bursts | 157 mV to 540 mV | a CK rises before the other CK falls, so the kicked node floats above OUT |
| BS and PD chatter | 3 to 6 pulses of AUX in one phase, GA above OUT by 0.43 V | BS and the pull-down enable follow a current-limited CK that lingers near mid-rail |

The gate nodes set the limits. Over one regulation cycle at ff_hot, 1.95 V, 60 uA, GA spans OUT - 2.40 V to OUT + 0.47 V, a range of 2.9 V. No fixed well keeps a p+ diffusion on GA within 0.2 V forward and VDD reverse over that range.

## Stage

Each stage keeps its four switches in the stage well, tied to OUT. The restore device of each branch moves into a small n-well of its own, tied to that branch's pump node. The gate clamp becomes a 5 V NMOS diode in the substrate, so no p+ diffusion on IN sits in a restore well.

| Device | Between | Gate | Well or bulk | Role |
|---|---|---|---|---|
| MIA, MIB | IN and PA, IN and PB | GA, GB | OUT | input switches, pfet_01v8_lvt |
| MOA, MOB | PA and OUT, PB and OUT | PB, PA | OUT | output switches, cross-coupled, pfet_01v8_lvt |
| MRA, MRB | PA and GA, PB and GB | IN | PA, PB | restore GA to PA while PA is high, pfet_01v8_lvt, W = 2 um, L = 0.5 um |
| MCA, MCB | IN and GA, IN and GB | IN | VSS | gate clamp, nfet_g5v0d10v5 diode from IN |
| MBP | IN and OUT | BG | OUT | bypass, pfet_g5v0d10v5 |
| MBU, MBN | OUT and BG, BG and BGI | BYP | OUT, VSS | bypass gate inverter, 5 V devices |

The clamp conducts once IN - GA exceeds its threshold, 0.8 V to 1.4 V at 0.3 uA over the corners with body effect (W = 0.42 um, L = 2 um). It holds MIA's gate oxide within VDD at start-up, when OUT is still near IN and the full gate swing would put S across it. Its n+ diffusions stay above VSS, because the clamp itself holds GA above IN minus a threshold. In regulation it conducts only where S - (OUT - IN) exceeds its threshold, mostly at ff_hot, and the charge it passes is a few microamperes.

With the restore well at PA, each p+ on GA sees GA - PA. Its budget is -VDD to +0.2 V. The negative end is MIA's gate to source in the receiving half, S - (OUT - IN), which the clamp holds within VDD. The positive end is the difficult one, and it is set by the order of the edges below and by the strength of the restore device, which must pull GA down to PA within about a nanosecond after the bootstrap step.

## Bypass

Each stage has a bypass from its input to its output, so that a stage output does not sit below its input while the pump is not lifting it. MBP is a pfet_g5v0d10v5 in the stage well. Its gate BG is driven by MBU (pfet_g5v0d10v5, source OUT) and MBN (nfet_g5v0d10v5), both gated by BYP from the control logic. MBN of the last stage pulls down into a 50 nA sink from NBIAS in the pump core. MBN of stage 1 pulls down into the bypass gate of stage 2, so stage 1 is bypassed only once stage 2 is. Otherwise, with EN low and the rail still at 3.9 V, OUT1 would fall to VDD first and put OUT - OUT1 across stage 2.

| BYP | OUT | BG | MBP |
|---|---|---|---|
| high | below VDD + 1 V | falls through the 50 nA sink | on, 1.6 V or more of gate drive |
| high | above VDD + 1 V | held at OUT by MBU, which wins against 50 nA | off |
| low | any | OUT through MBU | off, gate at drain |

BYP is high while EN is low. It stays high after the synchronised enable until a falling clock edge finds EN1 high, so it covers the first PH2 and the first PH1 of the first burst. In the first PH2 stage 2 refills from OUT1 while stage 1 has delivered nothing, and the bypass of stage 1 must still hold OUT1 at VDD. The flop that clears BYP is reset by EN low.

The sink makes the bypass slow to turn on and weak against MBU. A short EN low with the rail at 3.9 V therefore draws no crowbar current, and the bypass takes over only after the load has pulled the rail down to about VDD + 1 V. The three bypass devices see OUT across them and are 5 V devices, judged against their own rating and not against VDD.

The bypass is too late for a rail that falls under load while nothing pumps (next section).

## Falling rail: clock stop and EN low

With the clock stopped, or EN low, and the rail charged, the load drains the rail while nothing pumps. Both CKs park high, so every pump node is kicked and OUT1 rises by about 0.5 V. VOUT falls below OUT1 about 4 us later, at 60 uA, and from then on the input-switch junctions of stage 2 carry the load current until the bypass of stage 2 engages. That happens only where MBU lets go of BG2, at VDD plus 0.5 V to 1.0 V over the corners, 10 us to 13 us after the start. With EN low, BYP is already high. With a stopped clock, BYP stays low and no bypass ever engages, so once VOUT is below VDD both stages' junctions carry the load from VDD.

| Case, tt, 60 uA, 20 us (clock-stop bench) | OUT below its input | Pump p+ over its well |
|---|---|---|
| Clock held low | 639 mV | 757 mV |
| EN low | 585 mV | 840 mV |

The table is from the schematic design before the OUT1 reservoir. On the drawn core with the reservoir the same runs give 698 mV and 722 mV with the clock held low and 622 mV and 832 mV with EN low (design review, runs outside CI). The stage order at tt is 36 mV to 58 mV worse, which fits the 20 pF on OUT1 that must now follow the falling rail through the junctions of stage 2, and at ss_cold with EN low it is better (287 mV against 495 mV).

A clock watch was planned to raise BYP when the clock stops. It has two timing nodes, each precharged in one half of the clock period by a pfet_01v8 of L = 0.5 um and discharged by a 50 nA sink from NBIAS, and RUN is the AND of the two. The watch fires 0.6 us to 2.3 us after the last edge and has a margin of ten against a running 10 MHz clock. Its review (the design review's clock-stop table, C1) showed that the bypass engages too late for the watch to help, and the EN-low run above, where BYP is already high, fails in the same way. The watch is therefore not built.

A fix must let a stage output follow its input down without lifting OUT1 more than VDD above IN. Releasing BG2 as soon as BYP rises (the fix proposed in the review) would charge OUT1 up to VOUT through MBP2, which at ss_cold, 1.6 V puts up to 3.9 V - 1.6 V = 2.3 V across stage 1. This is reasoned from the device thresholds and was not simulated. Parking both CKs low while BYP is high would take the kicked pump nodes out of the picture, but it needs a park input on the clock drivers that the non-overlap logic cannot give. Both cases stay open.

A bypass gated by a comparator was then designed, reviewed (the design review's comparator table) and run through the whole CI configuration on a separate commit. While BYP is high, each stage's BG is set by a comparator of OUT against IN (a 5 V reference diode from IN at 50 nA and a 20 times wider MBU from OUT against a 1 uA BG sink), an override holds BG at OUT while BYP is low, VOUT is discharged at 40 uA until stage 2 has engaged, and a clock watch makes a stopped clock act as EN low. It kept every stage output within 35 mV of its input at every corner, for a 20 us clock stop at 60 uA and for EN low with no load, and the watch fired 1.15 us to 1.31 us after the last edge. It is not part of this design, because it moved the stage-1 stress at ss_cold, 1.6 V, no load from -16.6 mV to +7.8 mV beyond VDD, a row that this design meets, and because the parked pump nodes still over-stress a stage while the rail falls (65 mV at ss_hot with the clock stopped, 76 mV at ss_cold with EN low). The failure notes give the figures.

A third plan parked the pump in PH2 (CKA high, CKB low) while EN was low, behind the comparator bypass, so that each stage keeps its kicked node joined to OUT and OUT1 carries the stage capacitors. It was reviewed (the design review's park table) and run in five versions on a separate commit. Its first versions held every stage output within 42 mV of its input with the clock stopped at 60 uA, but a park that holds until EN returns makes every restart a start-up from the park, which put MIA of stage 2 up to 119 mV beyond VDD at ss_cold, and a park released earlier kicks the pump nodes into the falling rail (stage order 246 mV at tt). Both come back to the start-up sequence, in which OUT1 dips below VDD after BYP falls, the same dip that keeps the forward bias from enable open. The falling rail stays open after three recorded attempts, and a fix has to start with that start-up dip.

## Edge sequence

The clock drivers keep their current limit on both edges and the order of the plan: CK and BS of the phase that ends rise after PH falls, and CK of the phase that starts falls only after the other CK has risen past a threshold near mid-rail. Three changes are made.

1. The pull-down enable of CK (PH and the other CK above threshold) is latched for the rest of the phase and cleared by PH falling. A CK that lingers near the threshold cannot stop and restart the fall.
2. BS is latched once per phase. It is set when its own CK has risen past mid-rail while the pull-up of that CK is on, and cleared by the pull-down enable, so AUX starts down with the pump node instead of after it. The pull-up starts a delay after PH falls, longer than the AUX rise, so a CK that idles above the threshold in its low phase cannot set BS before AUX is up. PD is PH and not BS, as before, so PD follows the latch and cannot chatter either.
3. The storage nodes of both latches carry 2 um2 of gate to each rail, so that the simulator's charge tolerance cannot let them settle wrong within one time step.

The kicked node PA meets a conducting output switch only when PB has fallen about one threshold below OUT, so PA overshoots OUT by up to that threshold while the falling CK catches up. A falling PB below OUT with PA still low would let OUT flow back through MOB, so the fall cannot simply start earlier. A fall three times as fast as the rise was tried and broke ripple and stress at ff_hot, where each CK swings only about 1 V in a phase, so the fall keeps its current limit.

At the end of a burst both CKs park high. The last kicked node then has no conducting output switch and floats above a drooping OUT. This is the largest remaining forward bias while regulating. Parking with CKB low was tried and was worse at every point tried.

The rising edge keeps a window in which GA sits above PA. PD falls first, and AUX rises to VDD so that GA turns MIA off before PA is kicked. GA then sits at its restored level minus the bootstrap step, OUT - c2 x boot, while PA is still at IN, and the bootstrap step lands when CK crosses mid-rail, before PA has reached OUT. Both leave GA above PA until the restore device pulls GA down. A restore device of W = 2 um, L = 0.5 um does that within about a nanosecond, five times faster than the weak device of the first design. Larger aux and bootstrap capacitors, and a later bootstrap step, were tried and were worse.

In start-up, with OUT still near IN, each kicked node rises nearly VDD above OUT before the other CK falls, and the gate node follows. No threshold of the present sequence avoids that, so the forward bias from enable stays open. A fall-first sequence or a soft start while OUT - IN is small would be needed.

## Core capacitors

Each pump capacitor is 33 units of 30 um (60.2 pF), and OUT1 carries a reservoir of 11 such units (20.0 pF) to VSS.

The burst current is set by the drivers' current limit, about 10 pC a half cycle at the slow corners and 1.7 times that at ff_hot, so the pump capacitor sets only the droop of a flying node and not the charge delivered. A smaller capacitor therefore leaves settling and the open-loop gain unchanged and costs only margin on the stress and forward-bias rows. With 60 pF the droop is about 0.17 V at the slow corners and 0.28 V at ff_hot, above the plan's 0.2 V. The runs that set the size are in the design review (repairs before the layout). With 60 pF in place of 80 pF every row that 80 pF met was still met at the points run, and the well forward bias, which neither size meets, moved from 246 mV to 271 mV at ss_cold, 1.6 V, 60 uA and from 308 mV to 302 mV at ff_hot, 1.95 V, 60 uA. The stress at ss_cold, 1.6 V, 60 uA moved from -248 mV to -219 mV, and the efficiency at ff_hot, 1.8 V rose to 43.2 %. The four arrays shrink from 176 to 132 units. The ff_hot corner runs with the MIM at its low corner, so its droop and stress figures already include the smallest capacitor.

OUT1 floated between bursts on about 0.3 pF, with every device on it off once both CKs park high. In the first PH2 after enable stage 2 refilled from it while stage 1 had delivered nothing, and OUT1 dipped 0.3 V to 0.4 V below IN. In that first PH2 the stage-1 bypass MBP1 (W = 50 um, about 430 Ohm at ss_cold with 1.6 V of gate drive) still holds OUT1 at VDD, and the reservoir relieves it. A refill of 10 pC alone would move the 20 pF by 0.5 V, so MBP1 must still carry most of the charge within the half period, and a leakage of 10 nA over the longest skip (about 30 us at no load) moves OUT1 by 15 mV. It brought the start-up stress at ss_cold from -12.4 mV to -147 mV and the regulation stress at ss_cold, 1.6 V, 60 uA from -6.0 mV to -248 mV. The forward bias from enable did not change, because it comes from the kicked pump nodes and not from OUT1.

## Layout

The core is drawn by layout/pumpcore.tcl, which places the kit's device generators and MIM units in Magic and draws every wire itself. The drawn core is 230 um by 818 um (0.188 mm2), most of it the four pump arrays.

Each stage is a band of devices between its two pump arrays, stage 1 above the centre line and stage 2 below it. Branch B is drawn at x > 0 and branch A is its mirror image, and stage 2 is the mirror image of stage 1, so both phases and both stages see the same wiring. The reservoir is a column of units on the centre line between the stage-1 arrays. Below stage 2 the same place holds the two bootstrap arrays, each a column of 13 units of 10 um, one on either side of the centre line, and the two level shifters are mirror images about it too. In the extracted core the bootstrap nodes of the two shifters carry 167.5 fF and 168.2 fF of wiring, and PA and PB of each stage agree within 0.1 %. Each MIM unit has its top plate (capm, through its own via3 stack on met4) on the pump node, gate node, bootstrap node or OUT1, and its bottom plate (met3) on the clock side or VSS. The aux and bootstrap arrays are rows of identical units at one pitch, because the gate swing is the product of two capacitive dividers, the bootstrap array against the load on A and the aux array against the load on GA. What the swing needs is that these ratios are equal in both branches and both stages, so that both phases get the same swing. Identical units, one via stack each and mirrored wiring give that, and the extraction shows it: 167.5 fF and 168.2 fF of wiring on the two bootstrap nodes, and 23.1 fF on each of GA and GB in both stages. The absolute value of the ratios follows the MIM corner, which the CI corners pair with the transistor corners.

| Well | Net | Devices |
|---|---|---|
| switch well, one a stage | stage output (OUT1 or VOUT) | MIA, MIB, MOA, MOB (pfet_01v8_lvt) |
| restore well, one a branch | PA or PB | MRA or MRB (pfet_01v8_lvt) |
| bypass well, one a stage, 5 V | stage output | MBP, MBU (pfet_g5v0d10v5) |
| shifter well, one a level shifter, 5 V | bootstrap node A | P1, P2 (pfet_g5v0d10v5) |
| substrate | VSS | clamps, MBN, N1 (nfet_g5v0d10v5), the sink (nfet_01v8) |

Every well has n-tap rings of its own (the switch well one around each of its four devices), and a p-tap ring to VSS surrounds each stage and each level shifter, because the kicked pump nodes inject into the substrate at the first kicks after enable (121 uA for 1 ns at the worst junction in the substrate run on the drawn core). Wells at different potentials keep 3.17 um between low-voltage wells (nwell.2a asks for 1.27 um) and at least 14.6 um from a 5 V well to any other (nwell.8 asks for 2.0 um).

Every bench simulates the extracted core (device sizes and capacitance, with no wire resistance). Its nets inside a stage or level shifter are named flat, so the benches probe xstage1_pa in place of xstage1.pa.

## Control logic

The control logic is rtl/globoost_ctrl.sv, with the function of the hand netlist that it replaces. EN resets every flop while low and is synchronised by two flops. CMP is sampled into EN2 at the rising edge of CLK, EN1 follows EN2 at the falling edge, BYP falls one falling edge after the first PH1, and READY rises at the first sample that finds CMP low after the synchronised enable. Every flop is reset by EN itself. The first synchroniser flop may see the release of its reset next to an edge, and every other flop is qualified through its D input by the synchronised enable, so its reset is released at least one cycle before it can change. The SDC treats EN as asynchronous. EN low clears EN1 and EN2 at once, so it can cut a running phase short, and a clock that stops in a burst leaves the phase of its level enabled.

One script runs the kit's stock OpenROAD flow on sky130hd to a routed layout with the slow and fast Liberty corners (ss_n40C_1v60 and ff_n40C_1v95; the kit has no library at 125 C, which the ctrl bench covers at transistor level). The flow's timing is then taken again at each corner alone with a 5 % derate (late 1.05, early 0.95) on the routed parasitics. EN2 must settle within 1.5 ns of the rising edge and EN1 within 1.5 ns of the falling edge, because the non-overlap generator starts each phase on a copy of CLK delayed through four long-channel inverters (at least 1.5 ns at ss_cold), and an enable that arrives later cuts its phase short. The SDC holds them to that as an output delay, with the load of the next block and its route (15 fF). The flow drives the seven clock pins from the port, without a clock tree, because the tree's two buffer levels left EN1 about 0.5 ns late at the slow corner.

The routed logic is simulated in two ways.

| Bench | Logic | Ports | Step control | Why |
|---|---|---|---|---|
| regulation, startup, clockstop, phases, substrate | the flow's routed gate netlist, event-driven in Icarus through d_cosim, with the kit's functional Verilog models (zero gate delay) | each input port loaded by transistor copies of the routed cells on that port and sensed at VDD/2; each output driven by a transistor copy of the output stage that drives it in the routed netlist (a buffer of the flop's drive strength, or the inverter on BYP), whose input a bridge drives with 0.2 ns edges; the routed wiring of each port net from the flow's SPEF; BYP handed over as its complement, so that every output sits at its reset level at the operating point | as before, steps of up to 2 ns between clock edges, with trtol kept at 7 (`set xtrtol=7`), because ngspice otherwise lowers it to 1 for any XSPICE device | kit flops at transistor level need trtol=1 at these steps, which doubles the regulation bench (tool notes: 231 s against 119 s for three points), and the CI budget on 2 cores cannot carry that |
| ctrl | the routed layout extracted by Magic, kit cells and wiring included, at transistor level | driven and loaded as before | trtol=1 | the flops' storage and timing under mismatch at every corner |

The event-driven logic has no gate delay. The input bridges and the logic together add a fixed 0.5 ns, so the whole-circuit benches see a clock-to-output time of the order of the routed logic's at the typical corner, but not its spread over the corners. That time is judged by the flow's timing at both corners and by the ctrl bench, which prints the slowest output. A CMP that crosses VDD/2 at a clock edge is resolved by the event order in d_cosim and never goes metastable, so those benches do not simulate a metastable CMP sample. A CMP edge inside the flop's setup window at ss_cold can stretch its clock-to-output beyond the 1.5 ns window and cut that PH2 short. The logic keeps its single CMP flop, and the design review gives the estimate and the change that would remove it. The whole-circuit benches still see the real input load and the real output edges of the routed cells. The external routes (CMP, EN1, EN2, BYP and READY) keep the wire loads of the stated rule until the chip is assembled.

## Model

The model (globoost/model.py) is the technique's analysis with the parameters of the drawn core. The open-loop output is eq. 2 of the paper with the output resistance of eq. 3, and the supply current and efficiency are eqs. 9 to 14. The current-limited drivers add a ceiling: each half cycle a driver moves at most its limited current times the half period, so the output current cannot exceed that charge per half cycle however small the output resistance is. The regulated level adds the divider's ratio error, the comparator's offset and hysteresis, and the ripple of pulse skipping into 470 pF with the comparator's delay. The comparator's input noise comes from a .noise run and is stated as an estimate, because ngspice has no periodic noise analysis.

Its parameters come from the model bench at each corner, never from typed numbers. The pump and auxiliary capacitances and the extracted parasitics on each pump node are read from the netlist of the run, and short simulations of the same netlists give the effective parasitic ratios (alpha, beta, alpha_g, beta_g), the switch resistance and the drivers' limited current. The bench also simulates the unregulated output at 60 uA on the transistors and prints the model's error against it, which the model agreement row holds within 3 % at 1.8 V at every corner. The long load-line and supply sweeps run on the model in seconds (make sweeps), and two of their points are checked against transistor runs.

## Budgets

| Quantity | Budget | Judged by |
|---|---|---|
| Terminal stress of pump devices | every pair but gate to bulk within VDD, peaks of 1 ns or more, all points, start-up included | stress_regulation, stress_startup |
| Well forward bias | 0.2 V or less for every p+ net over its well, the restore wells included | well_forward_regulation, well_forward_startup |
| GA - PA in the restore well | -VDD to +0.2 V | the same two rows |
| Gate swing S | S - (OUT - IN) within VDD at every regulation point (MIA's gate oxide, also held by the clamp) | oxide_stress_mv printed by the regulation bench |
| AUX at the kick | at least 90 % of VDD when BS starts to rise, every regulation point | aux_before_kick, a row of the project's own |
| Bypass drop | under 0.2 V with the first refill and 60 uA at ss_cold, 1.6 V | well_forward_startup |
| Bypass leakage when off | stated at ff_hot, 1.95 V | the regulation bench |
| Stage order with the rail falling | no stage output more than 0.2 V below its input, peaks of 1 ns or more, a 20 us clock stop or EN low at 60 uA | not met, clock-stop bench outside CI (make interruptions) |
| Overlap-low loss | efficiency rows met at every point | efficiency, efficiency_typical |
| Output resistance at 1.6 V and 60 uA | 9.6 kOhm or less, as the specification states it, from the model with the extracted core's parameters | output_resistance, a row of the project's own |
| EN1 and EN2 after their clock edge | within 1.5 ns at ss_n40C_1v60 and ff_n40C_1v95 with a 5 % derate | flow_setup_slack |

The gate swing budget of the plan (0.72 to 0.78 of 2VDD) is restated. Its upper end came from MIA's gate oxide at 1.95 V, and the oxide limit depends on the supply: S may reach VDD + (OUT - IN), which is 0.75 of 2VDD at 1.95 V but 0.86 at 1.6 V, and the clamp now holds the oxide where S is larger. The ratio is printed for information only.

## Verification

The regulation and startup benches judge the new wells with the same figures as before, with the restore junctions taken against PA and PB. The stress tables of the measurement code leave out the 5 V devices (clamps and bypass). The startup bench ramps every supply from 0 V in 100 ns and holds EN low for 15 us after the ramp, so the bypass is covered while it charges the rail and then at rest. The clock-stop bench regulates at 60 uA, holds the clock low or EN low for 20 us, and lets the pump run again until the rail has recovered. It prints the stage order, the stress and the well forward bias over the stop, and the level after recovery. It runs outside CI, because no row holds it until the falling-rail case is fixed. Runs outside CI cover the crossings of the specification's ranges and a start-up with the kit's vertical PNP at the junction with the largest remaining forward bias. The model bench runs at every corner in CI and prints the model's error against the transistors. The logic bench and the reset test run on the RTL and on the routed netlist, and the flow's timing on the routed layout.
