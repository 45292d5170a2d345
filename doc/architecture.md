# globoost pump stage, revised

This is the project's own plan for the pump stage, its wells, its bypass and the edge sequence of the clock drivers. It replaces the plan's section on the faults shown by the first whole-circuit runs. Everything else in the plan stands: the blocks, the clocking, the regulation loop and the corners.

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
| MBU, MBO, MBN, MBR, MRC | see Bypass | REF, BYPH, BYP | OUT or IN, VSS | bypass gate comparator and override, 5 V devices |

The clamp conducts once IN - GA exceeds its threshold, 0.8 V to 1.4 V at 0.3 uA over the corners with body effect (W = 0.42 um, L = 2 um). It holds MIA's gate oxide within VDD at start-up, when OUT is still near IN and the full gate swing would put S across it. Its n+ diffusions stay above VSS, because the clamp itself holds GA above IN minus a threshold. In regulation it conducts only where S - (OUT - IN) exceeds its threshold, mostly at ff_hot, and the charge it passes is a few microamperes.

With the restore well at PA, each p+ on GA sees GA - PA. Its budget is -VDD to +0.2 V. The negative end is MIA's gate to source in the receiving half, S - (OUT - IN), which the clamp holds within VDD. The positive end is the difficult one, and it is set by the order of the edges below and by the strength of the restore device, which must pull GA down to PA within about a nanosecond after the bootstrap step.

## Bypass

Each stage has a bypass from its input to its output, so that a stage output does not sit below its input while the pump is not lifting it. MBP is a pfet_g5v0d10v5 in the stage well, from IN to OUT, with its gate on BG. While BYP is high, BG is set by a comparator of OUT against IN, so MBP turns on only once OUT has fallen to IN and then carries the load from the stage below. While BYP is low, an override holds BG at OUT.

| Device | Between | Gate | Role |
|---|---|---|---|
| MBP | IN and OUT | BG | bypass, pfet_g5v0d10v5, W = 50 um, L = 0.5 um |
| MBR | IN and REF | REF | reference diode, pfet_g5v0d10v5, W = 1 um, L = 1 um, at 50 nA |
| MRC | REF and RSINK | BYP | cascode of the reference sink, nfet_g5v0d10v5, so the reference draws current only while BYP is high |
| MBU | OUT and BG | REF | comparator half, W = 20 um, L = 1 um: it outruns the BG sink while OUT is above IN |
| MBN | BG and BGI | BYP | cascode of the BG sink, nfet_g5v0d10v5 |
| MBO | OUT and BG | BYPH | override, on while BYP is low |
| MLP1, MLP2, MLN1, MLN2 | level shifter from BYP and BYPN to BYPH | | BYPH is OUT while BYP is high and 0 V while it is low, cross-coupled pfet_g5v0d10v5 on OUT and nfet_g5v0d10v5 pull-downs |

The pump core sinks 50 nA from each reference and 1 uA from BG2, mirrored from NBIAS by nfet_01v8 under the 5 V cascodes. MBU is 20 times as wide as MBR, so it carries 1 uA at the reference's gate voltage, and it lets go of BG as OUT reaches IN. BG then falls by about 1.2 V in a few hundred nanoseconds, against 0.13 V a microsecond of rail fall at 60 uA. Stage 1's BG sinks through BG2, as in the earlier design, so stage 1 draws nothing from OUT1 until stage 2 has engaged. This matters because OUT1 floats while nothing pumps, and a first version with a 1 uA sink of its own and 0.5 uA references pulled OUT1 down to 2.09 V at ss_cold, 1.6 V within a microsecond of EN falling, 440 mV beyond VDD below the parked stage-2 pump node (clock-stop bench).

| BYP | OUT against IN | BG | MBP |
|---|---|---|---|
| low | any | OUT through MBO | off |
| high | above IN | OUT through MBU, which outruns the 1 uA sink | off |
| high | at or below IN | falls through the sink | on |

BYP is high while EN is low. It stays high after the synchronised enable until a falling clock edge finds EN1 high, so it covers the first PH2 and the first PH1 of the first burst. In the first PH2 stage 2 refills from OUT1 while stage 1 has delivered nothing, and the bypass of stage 1 must still hold OUT1 at VDD. The flop that clears BYP is reset by EN low.

While BYP is high and VOUT is above OUT1, the BG2 sink draws 1 uA from VOUT through MBU, and each reference draws 50 nA from its stage's IN. All stop while BYP is low. The bypass devices, the comparator and the level shifter see OUT across them and are 5 V devices, judged against their own rating and not against VDD.

## Falling rail: clock stop and EN low

With the clock stopped, or EN low, and the rail charged, the load drains the rail while nothing pumps. Both CKs park high, so every pump node is kicked and OUT1 rises by about 0.5 V. In the earlier design VOUT then fell below OUT1 about 4 us later at 60 uA, and the bypass of stage 2 engaged only once MBU (gated by BYP) let go of BG2, at VDD plus 0.5 V to 1.0 V, 10 us to 13 us after the start. The input-switch junctions of stage 2 carried the load in between. With a stopped clock, BYP stayed low and no bypass engaged at all.

| Case, tt, 60 uA, 20 us (clock-stop bench, earlier design) | OUT below its input | Pump p+ over its well |
|---|---|---|
| Clock held low | 639 mV | 757 mV |
| EN low | 585 mV | 840 mV |

With the comparator, stage 2's bypass engages as VOUT reaches OUT1, so VOUT and OUT1 fall together from there, and stage 1's engages as they reach VDD. OUT1 floats until then and sinks under stage 2's 50 nA reference. With a light load VOUT would stay up while OUT1 sinks, until VOUT - OUT1 exceeded VDD across stage 2. A discharge path therefore pulls VOUT down at about 40 uA while BYP is high and BG2 is still high: a 1.8 V NMOS mirror from NBIAS (W = 80 um, L = 2 um) under two nfet_g5v0d10v5 cascodes, gated by BYP and by BG2. It lets go as soon as stage 2 has engaged, so from then on the rail falls only under its load. With no load, EN low therefore brings the rail down to about OUT1 within a few microseconds, and it then decays slowly.

A clock watch makes a stopped clock look like EN low. It has two timing nodes, each precharged in one half of the clock period by a pfet_01v8 of L = 0.5 um (23 pA off at ff, 125 C) and discharged by a 50 nA sink from NBIAS, with about 70 fF of gate on each node. RUN is the AND of the two, so a clock stuck at either level lets RUN fall, 0.6 us to 2.3 us after the last edge. At 10 MHz a node falls by at most 77 mV in a half period, a margin of ten to the NAND threshold. ctrl sees EN AND RUN in place of EN, so a stop resets the logic, raises BYP and clears READY, and a resumed clock goes through the EN synchroniser as at start-up. The watch takes the IP's CLK input, which is never gated by the regulation loop.

| Port | Direction | Function |
|---|---|---|
| CLK | in | the IP's clock input |
| NBIAS | in | bias of the sinks |
| RUN | out | high while the clock runs |
| VDD, VSS | supply | |

The pump nodes parked high still float above the falling rail, and their junctions to the stage well conduct. This is the same junction as at the end of a burst, and neither change touches it.

## Edge sequence

The clock drivers keep their current limit on both edges and the order of the plan: CK and BS of the phase that ends rise after PH falls, and CK of the phase that starts falls only after the other CK has risen past a threshold near mid-rail. Three changes are made.

1. The pull-down enable of CK (PH and the other CK above threshold) is latched for the rest of the phase and cleared by PH falling. A CK that lingers near the threshold cannot stop and restart the fall.
2. BS is latched once per phase. It is set when its own CK has risen past mid-rail while the pull-up of that CK is on, and cleared by the pull-down enable, so AUX starts down with the pump node instead of after it. The pull-up starts a delay after PH falls, longer than the AUX rise, so a CK that idles above the threshold in its low phase cannot set BS before AUX is up. PD is PH and not BS, as before, so PD follows the latch and cannot chatter either.
3. The storage nodes of both latches carry 2 um2 of gate to each rail, so that the simulator's charge tolerance cannot let them settle wrong within one time step.

The kicked node PA meets a conducting output switch only when PB has fallen about one threshold below OUT, so PA overshoots OUT by up to that threshold while the falling CK catches up. A falling PB below OUT with PA still low would let OUT flow back through MOB, so the fall cannot simply start earlier. A fall three times as fast as the rise was tried and broke ripple and stress at ff_hot, where each CK swings only about 1 V in a phase, so the fall keeps its current limit.

At the end of a burst both CKs park high. The last kicked node then has no conducting output switch and floats above a drooping OUT. This is the largest remaining forward bias while regulating. Parking with CKB low was tried and was worse at every point tried.

The rising edge keeps a window in which GA sits above PA. PD falls first, and AUX rises to VDD so that GA turns MIA off before PA is kicked. GA then sits at its restored level minus the bootstrap step, OUT - c2 x boot, while PA is still at IN, and the bootstrap step lands when CK crosses mid-rail, before PA has reached OUT. Both leave GA above PA until the restore device pulls GA down. A restore device of W = 2 um, L = 0.5 um does that within about a nanosecond, five times faster than the weak device of the first design. Larger aux and bootstrap capacitors, and a later bootstrap step, were tried and were worse.

In start-up, with OUT still near IN, each kicked node rises nearly VDD above OUT before the other CK falls, and the gate node follows. No threshold of the present sequence avoids that, so the forward bias from enable stays open. A fall-first sequence or a soft start while OUT - IN is small would be needed.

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
| Bypass current while BYP is high | 1 uA from VOUT and 50 nA from each stage input, and 40 uA from VOUT until stage 2 has engaged, none while BYP is low | the regulation bench's supply current |
| Stage order with the rail falling | no stage output more than 0.2 V below its input, peaks of 1 ns or more, a 20 us clock stop at 60 uA and EN low with no load | stage_order_clock_stop, stage_order_en_low (clock-stop bench) |
| Stress with the rail falling | every pair but gate to bulk within VDD over the same stops | stress_clock_stop, stress_en_low |
| Recovery after the stop | the rail back within 2 % 12 us after the clock or EN returns, and regulating | recovery_clock_stop, recovery_en_low, function_clock_stop, function_en_low |
| Clock watch | RUN high at 10 MHz at every corner, low within 3 us of a stop | every regulation row (a false stop raises BYP and clears EN2), and the clock-stop bench |
| Overlap-low loss | efficiency rows met at every point | efficiency, efficiency_typical |

The gate swing budget of the plan (0.72 to 0.78 of 2VDD) is restated. Its upper end came from MIA's gate oxide at 1.95 V, and the oxide limit depends on the supply: S may reach VDD + (OUT - IN), which is 0.75 of 2VDD at 1.95 V but 0.86 at 1.6 V, and the clamp now holds the oxide where S is larger. The ratio is printed for information only.

## Verification

The regulation and startup benches judge the new wells with the same figures as before, with the restore junctions taken against PA and PB. The stress tables of the measurement code leave out the 5 V devices (clamps and bypass). The startup bench already holds EN low for its first microsecond, so the bypass at rest is covered. The clock-stop bench regulates, holds the clock low (at 60 uA) or EN low (with no load) for 20 us, and lets the pump run again for 12 us. It prints the stage order, the stress and the well forward bias over the stop, the watch delay, the recovery time and the level after recovery, at every corner for both cases. Runs outside CI cover the crossings of the specification's ranges and a start-up with the kit's vertical PNP at the junction with the largest remaining forward bias.
