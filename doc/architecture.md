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

The gate nodes set the limits. Over one regulation cycle at ff_hot, 1.95 V, 60 uA, GA spans OUT - 2.40 V to OUT + 0.47 V, a range of 2.9 V. No fixed well keeps a p+ diffusion on GA within 0.2 V forward and VDD reverse over that range. GA minus PA spans -1.25 V to +0.81 V, and the positive part comes from the chatter and from BS falling after CK. Each number is from that probe, 2 us to 25 us of the run.

## Stage

Each stage keeps its six switches. MIA, MIB, MOA and MOB stay in the stage well, tied to OUT. The restore device and the gate clamp of each branch move into a small n-well of their own, tied to that branch's pump node.

| Device | Between | Gate | Well | Role |
|---|---|---|---|---|
| MIA, MIB | IN and PA, IN and PB | GA, GB | OUT | input switches |
| MOA, MOB | PA and OUT, PB and OUT | PB, PA | OUT | output switches, cross-coupled |
| MRA, MRB | PA and GA, PB and GB | IN | PA, PB | restore GA to PA while PA is high |
| MCA, MCB | PA and GA, PB and GB | GA, GB | PA, PB | gate clamp, diode from the pump node |
| MBP | IN and OUT | BG | OUT | bypass, pfet_g5v0d10v5 |
| MBU, MBN | OUT and BG, BG and VSS | BYP | OUT, VSS | bypass gate inverter, 5 V devices |

The clamp now hangs from PA, not from IN. During the receiving half PA sits within a switch drop of IN, so the clamp holds GA within one HVT threshold of IN as before. No p+ at IN then sits in the PA well, where it would be forward-biased each time PA falls below IN before MIA conducts.

With the restore well at PA, each p+ on GA sees GA - PA. Its budget is -VDD to +0.2 V. The negative end is the same as MIA's gate to source in the receiving half, S - (OUT - IN), which the oxide budget below already holds within VDD. The positive end needs GA to fall no later than PA, which is an edge-sequence requirement (below).

## Bypass

Each stage has a bypass from its input to its output, so that a stage output never sits more than 0.2 V below its input while the pump is not lifting it. MBP is a pfet_g5v0d10v5 in the stage well. Its gate BG is driven by a two-device inverter powered from OUT: MBU (pfet_g5v0d10v5, source OUT) and MBN (nfet_g5v0d10v5, source VSS), both gated by BYP from the control logic. With BYP high, BG is at VSS and MBP conducts with its full VDD of gate drive. With BYP low, BG follows OUT, MBP is off, and it stays off while OUT is above IN because its gate is at its drain. Because BG swings to OUT, and OUT swings to 3.9 V while its source sits at VDD to 2.9 V, the three bypass devices are 5 V devices. They are not pump switches and are judged against their own rating.

BYP is high while EN is low and stays high through the first half cycle of the first burst. In that half cycle stage 2 refills from OUT1 while stage 1 has nothing stored to give, so without the bypass OUT1 falls below VDD. The control logic clears BYP at the first falling clock edge at which EN1 rises, with a flop that EN low resets. After that, the pump itself holds each output above its input.

MBP must carry the first half cycle's refill of stage 2 and the 60 uA load with less than 0.2 V across it at ss_cold, 1.6 V, where its gate drive is 1.6 V against a threshold of about 1 V. The charge per half cycle is at most 17 pC (the plan's current-limit budget), about 340 uA averaged over a half cycle, so MBP needs about 500 Ohm. Its leakage when off is stated from the regulation bench at ff_hot.

A stopped clock leaves EN high and BYP low, so the bypass does not cover it. The rail then discharges through the load, and the junctions conduct as before once VOUT falls below OUT1. This case is listed, not built.

## Edge sequence

The clock drivers keep their current limit and the order of the plan: CK and BS of the phase that ends rise after PH falls, and CK of the phase that starts falls only after the other CK has risen past a threshold. Three changes are made.

1. BS is latched once per phase. It is set when its own CK rises through the sensing threshold while PH is low, and cleared when CK falls through it while PH is high. PD is PH and not BS, so PD cannot chatter either.
2. The pull-down enable of CK (PH and the other CK above threshold) is latched once per phase and cleared by PH falling. A CK that lingers near the threshold cannot stop and restart the fall.
3. The threshold at which the other CK enables the fall moves from mid-rail to about 0.3 VDD. The falling CK then starts while the kicked node is still below OUT, so the output switch of the kicked node conducts by the time the node reaches OUT. The threshold is set by the ratio of the sensing inverter and is a parameter of the clock driver's generator.

BS falls when its own CK falls through a threshold of about 0.75 VDD rather than mid-rail, so GA starts to fall with PA. Both thresholds come from sized inverters. They track process and temperature, and their spread is part of the budgets below.

Moving the CKX threshold down brings back part of the overlap-low loss of the second review's case 3, because the falling CK starts before the rising one has lifted its node by the stage gain. The efficiency row is the judge of that trade.

## Budgets

| Quantity | Budget | Judged by |
|---|---|---|
| Terminal stress of pump devices | every pair but gate to bulk within VDD, peaks of 1 ns or more, all points, start-up included | stress_regulation, stress_startup |
| Well forward bias | 0.2 V or less for every p+ net over its well, the restore wells included | well_forward_regulation, well_forward_startup |
| GA - PA in the restore well | -VDD to +0.2 V | the same two rows |
| Gate swing S | S - (OUT - IN) within VDD at every regulation point (MIA's gate oxide), and at least 0.35 V of MIA overdrive at ss_cold, 1.6 V, 60 uA | oxide_stress_mv printed by the regulation bench, and vout_regulated at ss_cold |
| AUX at the kick | at least 90 % of VDD when BS starts to rise, every regulation point | aux_before_kick, a row of the project's own |
| Bypass drop | under 0.2 V with the first refill and 60 uA at ss_cold, 1.6 V | well_forward_startup |
| Bypass leakage when off | stated at ff_hot, 1.95 V | the regulation bench |

The gate swing budget of the plan (0.72 to 0.78 of 2VDD) is restated. Its upper end came from MIA's gate oxide at 1.95 V, and the oxide limit depends on the supply: S may reach VDD + (OUT - IN), which is 0.75 of 2VDD at 1.95 V but 0.86 at 1.6 V. The regulation bench prints the oxide figure at every point, so the ratio itself is printed for information only.

## Verification

The regulation and startup benches judge the new wells with the same figures as before, with the restore and clamp junctions taken against PA and PB. The stress tables of the measurement code list the bypass devices apart from the pump devices, since they are 5 V devices. The startup bench already holds EN low for its first microsecond, so the bypass at rest is covered. Runs outside CI cover the crossings of the specification's ranges and a start-up with the kit's vertical PNP at the junction with the largest remaining forward bias.
