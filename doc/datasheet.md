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
| EN held low after VDD has reached 1.6 V | 15 us | | |

Hold EN low until VDD and CLK are valid and VREF and IBIAS have settled, and for at least 15 us after VDD has reached 1.6 V, so that the stage bypasses have charged the rail to VDD and the bias of the clock drivers has settled. The settling figures hold from that state (every supply ramped from 0 V in 100 ns, EN raised 15 us after the ramp). EN raised 2 us after a 100 ns supply ramp fails the settling row at ss_cold: 23.2 us against 20 us (a `signoff sim` run of the startup bench outside CI, in the failure notes, "Settling missed when EN follows a fast supply ramp"). READY is set by the first comparator sample that finds the rail at target after enable, so a reference still at 0 V when EN rises would set READY on a dead rail. Do not stop CLK or drop EN while the rail is charged and loaded (see Limitations).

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

## Performance

Figures are from the CI run on a clean clone of the commit "Time the power-up startup bench for the make target and its README row" (`signoff run signoff/globoost.toml`), unless the row names another run. Minimum and maximum are over the five corners (tt at 27 C and 1.8 V, ss_cold at -40 C, ss_hot at 125 C, ff_hot at 125 C, fs_hot at 125 C and 1.95 V, the slow corners with high, ff_hot with low and fs_hot with typical resistors and capacitors) and over the supply and load points of the row. Typical is tt. The source column says what was simulated: "extracted" is the pump core as extracted from its layout, with the routed control logic and the other blocks as schematics with estimated wire loads; "model" is the Python model with the extracted core's parameters.

| Figure | Condition | Minimum | Typical | Maximum | Limit | Source |
|---|---|---|---|---|---|---|
| Regulated output, ripple-averaged | 0 to 60 uA, 1.6 V to 1.95 V | 3.893 V | 3.913 V | 3.930 V | 3.744 V to 4.056 V | extracted |
| Regulated output under mismatch | 60 uA, tt, 10 samples | 3.893 V | | 3.930 V | 3.744 V to 4.056 V | extracted |
| Regulated-level sigma over mean | 60 uA, tt, 10 samples | | 0.0033 | | 0.01 (stretch) | extracted |
| Ripple, peak to peak, 470 pF | 0 to 60 uA, 1.6 V to 1.95 V | 40.3 mV | 81.3 mV | 109.1 mV | 150 mV | extracted |
| No-load supply current | tt, 1.6 V to 1.95 V | 19.6 uA | | 20.8 uA | 40 uA | extracted |
| Power efficiency | 60 uA, 1.8 V | 36.3 % (fs_hot; 43.6 % at the other corners) | 58.9 % | 59.9 % | 40 %, missed at fs_hot (55 % at tt, stretch) | extracted |
| Open-loop output over 3VDD | no load, 1.6 V | 0.946 | 0.996 | 0.996 | 0.90 | extracted |
| Settling from enable to 2 % | 470 pF, 60 uA, EN 15 us after a 100 ns supply ramp | 6.60 us | 7.40 us | 10.36 us | 20 us | extracted |
| Open-loop output | 60 uA, 1.8 V | 4.881 V | 5.174 V | 5.196 V | | extracted (model bench) |
| Model against transistors | open-loop output, 60 uA, 1.8 V | 0.431 % | 0.468 % | 1.105 % | 3 % | model and extracted |
| Output resistance | 60 uA, 1.6 V | 3.03 kOhm | 3.34 kOhm | 3.79 kOhm | 9.6 kOhm | model |
| Comparator hysteresis at the rail | 1.8 V | 18.5 mV | 21.1 mV | 22.5 mV | | model (block runs) |
| Comparator input noise at the rail, rms | 1.8 V | 0.79 mV | 0.89 mV | 1.67 mV | | model, an estimate from .noise |
| Pump device stress over VDD | regulating, all points | | | -138.6 mV | 0 mV | extracted |
| Pump device stress over VDD | from enable after power-up | | | -31.9 mV | 0 mV | extracted |
| Pump device stress over VDD | supply ramp and wait before EN | | | -602.4 mV | | extracted |
| Well forward bias | regulating, all points | 156.3 mV | | 423.7 mV | 200 mV, missed | extracted |
| Well forward bias | from enable after power-up | 528.5 mV | | 875.1 mV | 200 mV, missed | extracted |
| Well forward bias | 100 ns supply ramp, before EN | 789.3 mV | 906.6 mV | 997.6 mV | not judged | extracted |
| Control logic, slowest output after its edge | extracted routed logic, ctrl bench loads | 0.50 ns | 0.63 ns | 1.14 ns | 1.5 ns for EN1 and EN2 | extracted |
| Control logic slack | ss_n40C_1v60 and ff_n40C_1v95, 5 % derate | 0.206 ns setup, 0.158 ns hold | | | 0 ns | flow timing (`make flow`) |
| Pump core area | | | 0.188 mm2 (230 um by 818 um) | | | layout |
| Control logic area | | | 0.0036 mm2 (60 um by 60 um, 17 cells) | | | routed layout |

The two well rows are missed at every corner and are out of reach after the attempts recorded in the failure notes: the forward bias comes from a kicked pump node at the end of a burst while regulating, and from the first kicks after enable, while OUT is still near IN. The substrate current that the worst junction injects at start-up was 121.2 uA for 1 ns in the substrate run on the design before the synthesised logic, falling below 10 uA within 1 us.

Efficiency misses its row at fs_hot alone, 36.3 % at 1.8 V and 60 uA with 358 uA from the supply, because the low-threshold PMOS switches leak most at fs and 125 C (71.4 uA a stage in the model bench, against 41.2 uA at ff_hot); no design change has been tried for it yet. During the 100 ns supply ramp, before the stage bypasses conduct, OUT1 is charged through the stage-1 input switches' p+ junctions, with IN up to 997.6 mV above the stage-1 well at ss_cold. No row judges the ramp, and its substrate current has not been measured.

## Curves

The load and supply curves come from the model, at tt, ss_cold, ss_hot and ff_hot (fs_hot was not swept), with the parameters that the model bench took from the extracted core, in `make sweeps` on the working tree of the commit "Add the pump model with its command benches, tests and sweeps, the output-resistance row with its planted circuit fault, the review of the logic and model plan, and run the phase sweep one CMP fall a run". Its model bench gave the same figures as the CI run above at those four corners. Two points of the curves were checked against transistor runs of the same deck at tt: 4.970 V against 4.954 V at 120 uA and 1.8 V (+0.32 %), and 4.590 V against 4.559 V at 60 uA and 1.6 V (+0.69 %). The regulated efficiency of the model counts the off-switch leakage only while the pump runs, so at ff_hot it reads about 56 % at 60 uA against the transistors' 43.6 %.

![Output and efficiency against load, model](model_load.png)

![Output against supply, model](model_supply.png)

The start-up and ripple plots are transistor runs (extracted core), drawn by `scripts/plot_runs.py`. The start-up plot is from the run folders of the CI run above, at the five corners, timed from EN: every supply rises from 0 V in 100 ns and EN rises 15 us after the ramp. The ripple plot is from the run folders of the 2-core CI run of the commit "Start the event-driven logic at its reset levels (BYP complemented inside Icarus), add the model's sweep plots and the ripple plot script, and record the first CI run with the routed logic", with the same regulation bench and circuit. The ripple plot shows tt at 1.8 V, ss_cold at 1.95 V (the largest ripple) and ff_hot at 1.8 V, all at 60 uA.

![VOUT from power-up and enable at the five corners](startup.png)

![Regulated output at 60 uA](ripple.png)

## Layout

The pump core is 230 um by 818 um (0.188 mm2), both stages, both level shifters, the OUT1 reservoir and the bypass sink, drawn by a Magic script. It is clean in the kit's KLayout deck and Magic's full rules, and its LVS matches. The control logic is a routed block of 60 um by 60 um from the stock OpenROAD flow, with no routing or DRC violation left in the flow's own deck.

![The drawn pump core](pumpcore_layout.png) ![The routed control logic](ctrl_layout.png)

## Limitations

Do not stop CLK or drop EN while the rail is charged and loaded. Nothing pumps then. With EN low the stage bypasses engage only once the rail has fallen to VDD plus 0.5 V to 1.0 V, and with a stopped clock they never do, so a stage output sits up to 0.75 V below its input and the load current flows from VDD through the p+ junctions of the pump stages (745.9 mV at ss_cold with the clock held low for 20 us at 60 uA, in the clock-stop runs of `make interruptions` on the drawn core with the routed logic, recorded in the design review). EN low also cuts a running phase short, and a clock that stops inside a burst leaves the phase of its level enabled.

The comparator is sampled by a single flop. A CMP edge inside that flop's setup window can stretch its clock-to-output beyond the non-overlap generator's window and shorten one PH2, which no bench simulates.
