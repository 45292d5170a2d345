# Well forward bias: restore device strength

Rows: well_forward_regulation and well_forward_startup (200 mV).

Tried: restore devices MRA and MRB in wells of their own on PA and PB, with the bootstrap latched and cleared by the pull-down enable, and the restore device strengthened from W = 0.42 um, L = 1 um to W = 2 um, L = 0.5 um, so that it pulls the gate node down to its pump node within about a nanosecond after the bootstrap step. W = 4 um, L = 0.35 um was also run.

Result (single regulation runs at 60 uA, schematic): 319 mV at ff_hot, 1.95 V with W = 2 um, against 595 mV with the weak device, and 245 mV at ss_cold, 1.6 V. W = 4 um gave 392 mV at ff_hot, 1.95 V and 485 mV against 254 mV at ff_hot, 1.8 V. The restore wells then stay within about 0.2 V, and the worst junction becomes the kicked pump node over the stage well, at the end of a burst while regulating and at the first kicks from enable.

Kept in the design: yes, W = 2 um, L = 0.5 um.
