# Well forward bias from enable: stage bypass

Row: well_forward_startup (largest p+ junction over its well from enable, 200 mV).

Tried: a pfet_g5v0d10v5 bypass from each stage input to its output (W = 50 um), enabled by BYP, with stage 1 bypassed only once stage 2 is, and BYP held high through the first PH2 and the first PH1 after enable, so that neither stage output sits below its input while the pump is off.

Result: 602.5 mV to 994.0 mV over the four corners in the first landing, before the revised stage (CI signoff run of 2026-12-25, schematic), and 590.2 mV to 901.5 mV in the final CI run of the revised schematic design, which adds the bypass and the other changes of the revised stage. The bypass removed the junction current at rest, but the worst junction moved to the stage-1 pump node PB over OUT1 at the first kicks, where each kicked node rises nearly VDD above an output that is still near its input.

Kept in the design: yes, for the rest state and the stage order.
