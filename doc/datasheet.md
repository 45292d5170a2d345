# globoost datasheet

globoost is a regulated charge pump for SKY130. From a 1.6 V to 1.95 V supply it holds a 3.9 V rail for the gates of NMOS load switches, with up to 60 uA into 470 pF of decoupling, over -40 C to 125 C. The pump is the enhanced two-phase PMOS charge pump of Hsu, Wu and Lin ("Enhanced p-Channel Metal–Oxide–Semiconductor Field-Effect Transistor Charge Pump for Low-Voltage Applications"): two doubler stages of PMOS switches whose gates are swung from 0 to 2VDD by three-transistor level shifters, so that each input switch sees an overdrive of VDD minus one threshold and no two terminals of a device are more than VDD apart. A comparator skips clock pulses to hold the rail.

## Block diagram

```
            +-------+  EN1,EN2  +------------+ PH1 +-----------+ CKA,BSA  +-----------------------------+
 CLK ------>| ctrl  |---------->| nonoverlap |---->| clkdriver |--------->| pumpcore                    |
 EN  ------>|       |           | NOR pair   | PH2 | x2        | CKB,BSB  |  levelshift x2 -> AUXA,AUXB |
            |       |<--+       +------------+---->+-----------+--------->|  pumpstage 1 -> pumpstage 2 |---+--> VOUT
            +-------+   | CMP                          ^ NBIAS            +-----------------------------+   |
               |        |                 +------------+----+    TAP      +----------+                      |
             READY      +-----------------| comparator | bias |<----------| divider  |<---------------------+
                                          | hysteresis |<-- VREF, IBIAS +----------+
                                          +------------+------+
```

The control logic samples the comparator at each rising edge of CLK. While the rail is below its target, PH2 runs in the clock-high half and PH1 follows it in the clock-low half, so a burst always starts with PH2 and ends with PH1. Each clock driver slews its pump clock at a current mirrored from IBIAS.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.6 V to 1.95 V |
| VSS | supply | ground |
| CLK | input | 10 MHz clock, 50 % duty |
| EN | input | enable, active high; low resets the logic |
| VREF | input | 0.600 V reference, from 10 kOhm or less |
| IBIAS | input | 2 uA bias current, sunk by the IP |
| VOUT | output | 3.9 V rail, 0 to 60 uA, 470 pF external |
| READY | output | high once the rail has reached its target after enable |

## Operating conditions

| Quantity | Minimum | Typical | Maximum |
|---|---|---|---|
| VDD | 1.6 V | 1.8 V | 1.95 V |
| Junction temperature | -40 C | 27 C | 125 C |
| CLK frequency | | 10 MHz | |
| Load current | 0 | | 60 uA |
| Rail decoupling | | 470 pF | |

Hold EN low until VDD and CLK are valid and VREF and IBIAS have settled. READY is set by the first comparator sample that finds the rail at target after enable, so a reference still at 0 V when EN rises would set READY on a dead rail. Do not stop CLK or drop EN while the rail is charged and loaded (see Limitations).

## Changes for SKY130

The technique's paper built the pump in twin-well 0.35 um and 0.18 um CMOS with 30 pF pumping and 0.5 pF auxiliary capacitors, and ran it open loop. These are the changes made to put it on SKY130 and to regulate it.

| Part | Paper | globoost | Why |
|---|---|---|---|
| Transfer switches | PMOS of the process | pfet_01v8_lvt, W = 40 um, L = 0.35 um, 8 fingers | the low threshold keeps VDD minus Vt of overdrive at 1.6 V and -40 C; L of 0.35 um holds the off-state leakage at ff and 125 C to about 22 uA a switch, which the model counts |
| Level shifters | three transistors with high-voltage NMOS pull-downs | N1 nfet_g5v0d10v5, P1 and P2 pfet_g5v0d10v5, bootstrap MIM of 13 units of 10 um | AUX swings to 2VDD, beyond the 1.8 V devices' rating |
| Stage wells | each stage's switches tied as the technique requires | the four switches of a stage in a well tied to the stage output; each restore device in a well of its own on its pump node; p-tap rings around every stage | a gate node falls more than VDD below OUT, so its p+ junctions need a well that follows the pump node to stay within 0.2 V forward |
| Gate clamps | none | nfet_g5v0d10v5 diode from IN to each gate node | holds the input switch's gate oxide within VDD at start-up, when OUT is still near IN |
| Stage bypass | none | pfet_g5v0d10v5 from IN to OUT of each stage, released after the first whole PH1 | keeps each stage output at or above its input before the pump has run |
| Capacitors | 30 pF pumping, 0.5 pF auxiliary, parasitic ratios alpha 0.087 to 0.128 and beta 0.03 to 0.04 | cap_mim_m3_1 units: 60 pF a branch (33 units of 30 um), 0.32 pF of auxiliary capacitance a stage (2 units of 6 um a branch), a 20 pF reservoir on OUT1; bottom plates on the clock side | the MIM's parasitics are small (alpha about 0.008 and beta about 0.003 from the extracted core), so the gain stays near 3VDD; the pump capacitor only sets the droop, because the drivers limit the charge |
| Clock drivers | ideal two-phase clocks | current-limited CK stages mirrored from IBIAS, each CK falling only after the other has risen, with BS and PD latched once per phase | the mirrored current sets the slew of every pump node and the charge that a half cycle can move, and the edge order keeps the two phases from overlapping low |
| Regulation | none, open loop | res_high_po divider, PMOS-input two-stage comparator with hysteresis, pulse skipping by a synthesised control logic that always resumes with PH2 | holds 3.9 V within 4 % from 1.6 V to 1.95 V and 0 to 60 uA |
