# Design failures

Each note gives what failed, the cause and the fix. Figures name the run that showed them.

## Restore device halved the gate swing

A restore device of W=2 L=0.35 (MRA, MRB) gave back the AUX step that arrives when BS falls while the pump node is still high. The swing fell to about half, and the open-loop output at ss_cold with no load fell to 4.05 V (pump-core block bench with stand-in clocks, 1.6 V). The restore devices are now W=0.42 L=1, weak enough to keep the step but still able to pull the gate to the pump node within a half period.

## Bootstrap fall taken from the held CK target

With BS switched from the delayed phase instead of from the CK node, BS fell while the current-limited CK and the pump node were still high, which cost part of the gate swing. In the same block bench, switching BS when CK crosses mid-rail raised the open-loop output from 4.42 V to 4.73 V at ss_cold and from 4.98 V to 5.32 V at tt. The clock driver takes BS from its CK node.

## Comparator hysteresis from cross-coupled loads alone

A first stage whose hysteresis came only from cross-coupled loads was too slow and lost its hysteresis when hot. At 5 mV overdrive the tt delay was 110 ns to 190 ns, and the hysteresis fell to 0.2 mV to 0.6 mV at ss_hot and ff_hot, partly because the input pair left saturation with the tail near 1 V (comparator block bench, outside CI). A current of about 60 nA from NBIAS is now steered into the load of the side that lost, switched by the output, and the cross-coupled loads stay at 0.65 of the diode size for gain. The block bench gives 2.5 mV to 3.1 mV of hysteresis and 52 ns to 60 ns of delay over the four corners, with the comparator and bias drawing 5.1 uA to 7.7 uA.

## Pump device stress at the restore devices

The stress rows are missed at every corner (418.0 mV to 829.5 mV over VDD while regulating, CI signoff run of 2026-12-25). The largest pair is the drain junction of MRA or MRB on the gate node, which sits the gate swing S below the stage well. The technique needs S above VDD, so a p+ diffusion on the gate node inside the well at OUT always sees more than VDD. A fix needs the restore path outside the stage well, or a well of its own for the restore devices. The oxide pairs stay at least 149 mV below VDD at the 16 points of the row, but reach 37.0 mV above it at ss_cold with 1.8 V and 60 uA, where AUX is late at some kicks.

## Wells forward-biased at rest and in start-up

From enable with the rail at rest, a p+ junction sits 602.5 mV to 994.0 mV above its well (startup bench, CI signoff run of 2026-12-25). While the pump is off, each stage output reaches the rail only through the p+ to n-well junctions. A bypass from VDD that holds each stage output near its input until pumping lifts it is not built yet.

## Regulation lost in one mismatch sample

In mismatch sample 5 at tt with 60 uA the output rose to 4.41 V in a signoff run on an earlier clock-driver version (logic PMOS at L=0.15), and to 4.12 V in the CI signoff run of 2026-12-25. A rerun of the earlier sample with more probes showed EN2 set at every other rising clock edge while CMP stayed below 2 mV, so the pump never parked. The cause inside the sampled logic or its clocking is not found yet, and the row is open.

## AUX late at the kick

In some cycles at ff_hot with 1.95 V (no load and 60 uA) and at ss_cold with 1.8 V and 60 uA, BS starts to rise while AUX is still near 0 V (CI signoff run of 2026-12-25, ``aux_at_kick_pct`` down to 0.14% of VDD). The gate of the input switch is then still low when its pump node is kicked. The PD runt below is a likely cause.

## Runt pulse on PD at ff_hot

The phase sweep at ff_hot gives a PD pulse of only 1.4 ns, while PH pulses stay 46.1 ns or longer (``make phases``, 2026-12-25). BS is taken from the current-limited CK through plain inverters, and CK can linger near mid-rail when a stage needs little charge, so BS and with it PD can chatter. A threshold with hysteresis on BS, or a BS latched once per phase, is the likely fix and is not built yet.

## Clock driver mirror kicked NBIAS

A first clock driver mirrored NBIAS straight into a 780 um device with series switches. NBIAS moved by about 40 mV on every edge, because the mirror's gate charge changes when its drain collapses behind the open switch, and NBIAS also biases the comparator. An isolation resistor stopped the kick but raised the driver's current by up to 1.7 times. NBIAS now drives only four small gates (0.5 uA), which set local PMOS and NMOS diode stacks with decoupling, and the large output mirrors hang on those local nodes (clock driver block bench, NBIAS steady within 0.1 mV).

## Clock driver overhead above budget

The pair of clock drivers draws about 15.5 uA of its own at tt, 1.8 V (12.3 uA a driver at ff_hot), against the 10 uA share of the efficiency budget (clock driver block bench). Most of it goes into the 60 um pull-up switch gate, the BS output stage sized for a 20 pF bootstrap capacitor, and the phase delay chain. The bootstrap capacitor is 2.7 pF, so the BS stage can be made smaller. Efficiency still meets its row (44.5 % to 58.8 % in the CI signoff run of 2026-12-25).

## Logic PMOS leakage at ff_hot

With minimum-length PMOS in the driver logic, each parked clock driver drew 4 uA at ff_hot. The logic PMOS are now L=0.18, which brings it under 1 uA a driver.

## Level-shifter current above budget

The level shifters and the BS loads they put on the clock drivers draw about 23 uA at tt with 1.8 V, against 15 uA in the efficiency budget (pump-core block bench with stand-in clocks). Each level shifter draws 3.5 uA from VDD and each BS driver delivers 7.9 uA. The bootstrap capacitor (2.7 pF) and the aux capacitors (0.15 pF) are already at the size that the gate swing needs, so the saving has to come from the BS stage of the clock driver.

## Gate clamp conducts at ff_hot

The diode clamps that hold each gate node near its stage input at start-up follow the HVT threshold, which falls as the supply rises. At ff_hot they sit 0.85 V to 1.1 V from IN and conduct in regulation, and the charge they add comes back as the gate node overshooting OUT on the next rising step (0.35 V of well forward bias in a heavy-load block bench at ff_hot). A clamp referred to VDD, or a stronger restore on the rising edge, is needed.
