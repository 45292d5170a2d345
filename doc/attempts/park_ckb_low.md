# Well forward bias while regulating: burst parked with CKB low

Row: well_forward_regulation (200 mV).

Tried: letting the PH2 driver also fall while both phases are low, so that a burst parks with CKB low and the pump node kicked last meets a conducting output switch, in place of parking both CKs high.

Result (single regulation runs at 60 uA, schematic): 619 mV at ff_hot, 1.95 V, 642 mV at ss_cold, 1.6 V and 751 mV at tt, 1.8 V, against 254 mV at ff_hot, 1.8 V with both CKs parked high. AUX at the kick fell to 33 % of VDD, and the start-up stress rose to 129 mV over VDD. The cause of the higher forward bias was not traced.

Kept in the design: no.
