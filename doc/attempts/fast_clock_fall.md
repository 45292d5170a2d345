# Well forward bias while regulating: faster CK fall

Row: well_forward_regulation (200 mV).

Tried: a CK fall three times as fast as the rise (pull-down mirror of 516 units in place of 172), so that the other pump node falls and turns its output switch on before the kicked node rises far above OUT. A fall twice as fast was also run.

Result (single regulation runs at 60 uA, schematic): 347 mV at ss_cold, 1.6 V, against 854 mV. At ff_hot, 1.95 V it gave 618 mV of forward bias, 160 mV of ripple, stress 108 mV over VDD and 376 uA of supply current against 306 uA. Twice as fast gave 148 mV of ripple and 141 mV of stress there. At ff_hot each CK swings only about 1 V in a phase, and a fast fall empties the pump node into the input switch before the other node can deliver.

Kept in the design: no. The fall keeps its current limit.
