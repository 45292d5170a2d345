# Design failures

Each note gives what failed, the cause and the fix. Figures name the run that showed them.

## Restore device halved the gate swing

A restore device of W=2 L=0.35 (MRA, MRB) gave back the AUX step that arrives when BS falls while the pump node is still high. The swing fell to about half, and the open-loop output at ss_cold with no load fell to 4.05 V (pump-core block bench with stand-in clocks, 1.6 V). The restore devices are now W=0.42 L=1, weak enough to keep the step but still able to pull the gate to the pump node within a half period.

## Bootstrap fall taken from the held CK target

With BS switched from the delayed phase instead of from the CK node, BS fell while the current-limited CK and the pump node were still high, which cost part of the gate swing. In the same block bench, switching BS when CK crosses mid-rail raised the open-loop output from 4.42 V to 4.73 V at ss_cold and from 4.98 V to 5.32 V at tt. The clock driver takes BS from its CK node.
