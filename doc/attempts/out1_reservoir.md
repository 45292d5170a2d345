# Well forward bias: reservoir on OUT1

Rows: well_forward_regulation and well_forward_startup (200 mV).

Tried: a reservoir of 11 MIM units of 30 um (20.0 pF) from OUT1 to VSS, and 22 units (40.6 pF), so that OUT1 no longer floats on about 0.3 pF between bursts and does not dip below VDD when stage 2 first refills from it after enable.

Result (single runs on schematic netlists, 80 pF pump capacitors): from enable at ss_cold, 905.5 mV with 20 pF and 888.4 mV with 40 pF, against 901.5 mV without. Regulating at ss_cold, 1.95 V, 60 uA, 420.1 mV and 438.4 mV against 468.3 mV. The stress rows gained margin (start-up at ss_cold -147.0 mV against -12.4 mV), but the worst junction is the kicked pump node at the first kicks and at the end of a burst, which no capacitor on OUT1 reaches.

Kept in the design: yes, 20 pF, for the stress margin.
