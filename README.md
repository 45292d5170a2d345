# globoost

globoost is a regulated on-chip charge pump for SKY130. From a 1.6 V to 1.95 V supply it holds a 3.9 V rail that drives the gates of NMOS load switches, with up to 60 uA into 470 pF of decoupling, over -40 C to 125 C. The pump is the enhanced two-phase PMOS charge pump of Hsu, Wu and Lin ("Enhanced p-Channel Metal–Oxide–Semiconductor Field-Effect Transistor Charge Pump for Low-Voltage Applications", section 3). Three-transistor level shifters turn the two pump clocks into auxiliary clocks that swing the transfer gates from 0 to 2VDD, so each input switch gets an overdrive of VDD minus one threshold. A comparator skips clock pulses to regulate the output.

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

## Results

All figures below come from the `signoff run` of the CI run on a clean clone of the commit "Time the power-up startup bench for the make target and its README row" (`.ci/run` with an empty HOME, 8 cores), which ended in SIGNOFF OPEN for signoff/globoost.toml (three rows open: the two out-of-reach well rows, and efficiency at fs_hot) and SIGNOFF PASS for signoff/pumpcore.toml, with exit 0. The pump core (both stages, both level shifters, the OUT1 reservoir and the bypass sink) is simulated as its extracted layout, with device sizes and capacitance and without wire resistance. The control logic is the flow's routed netlist, event-driven in the whole-circuit benches and extracted from its routed layout in the ctrl bench. The other blocks (nonoverlap, clkdriver, divider, comparator, bias) are schematic netlists from xschem, with junction areas and estimated wire loads. signoff prints such mixed runs as "on the schematic", because not every block is drawn. Worst is over the five corners (tt, ss_cold, ss_hot, ff_hot, fs_hot) and the supply and load points that the row names. The supply current and the efficiency count the 2 uA that the IP sinks at IBIAS.

| Row | Limit | Worst | Where | Range | Status |
|---|---|---|---|---|---|
| Regulated output, 0 to 60 uA, 1.6 V to 1.95 V | 3.744 V to 4.056 V | 3.930 V | fs_hot, no load, 1.95 V | 3.893 V to 3.930 V | met |
| Regulated output under mismatch, 60 uA, 10 samples | 3.744 V to 4.056 V | 3.930 V | tt, sample 2 | 3.893 V to 3.930 V | met |
| Ripple, 0 to 60 uA | 150 mV | 109.1 mV | fs_hot, no load, 1.95 V | 40.3 mV to 109.1 mV | met |
| No-load supply current, tt | 40 uA | 20.8 uA | 1.95 V | 19.6 uA to 20.8 uA | met |
| Efficiency at 60 uA and 1.8 V | 40 % | 36.3 % | fs_hot | 36.3 % to 59.9 % (43.6 % or more at the other four corners) | missed at fs_hot, open |
| Efficiency at tt (stretch) | 55 % | 58.9 % | tt | | met |
| Regulated-level sigma over mean (stretch) | 0.01 | 0.0033 | tt, 10 samples | | met |
| Open-loop output over 3VDD at 1.6 V, no load | 0.90 | 0.946 | fs_hot | 0.946 to 0.996 | met |
| Settling from enable, 470 pF and 60 uA, EN 15 us after a 100 ns supply ramp | 20 us | 10.36 us | ss_cold | 6.60 us to 10.36 us | met |
| Whole circuit regulates from enable, tt | 3.744 V to 4.056 V | 3.914 V | tt | | met |
| Whole circuit regulates from enable, every corner | 3.744 V to 4.056 V | 3.914 V | tt | 3.901 V to 3.914 V | met |
| Model against the extracted transistors, unregulated output at 60 uA and 1.8 V | 3 % | 1.105 % | fs_hot | 0.431 % to 1.105 % | met |
| Output resistance at 1.6 V and 60 uA, from the model with the extracted core's parameters (own row) | 9.6 kOhm | 3.79 kOhm | ff_hot | 3.03 kOhm to 3.79 kOhm | met |
| Logic bench failures, RTL and routed netlist | 0 | 0 | | | met |
| Unknown outputs after reset in Icarus, RTL and routed netlist | 0 | 0 | | | met |
| Setup slack of the routed logic, slow and fast corners, 5 % derate | 0 ns | 0.206 ns | slow, EN1 | | met |
| Hold slack of the routed logic, slow and fast corners, 5 % derate | 0 ns | 0.158 ns | fast, sync1 to enabled | | met |
| Routing and DRC violations left by the flow | 0 | 0 | | | met |
| Pump device stress over VDD, regulating (own row) | 0 mV | -138.6 mV | ss_hot, no load, 1.95 V | -430.1 mV to -138.6 mV | met |
| Pump device stress over VDD, from enable after power-up (own row) | 0 mV | -31.9 mV | ss_hot | -224.3 mV to -31.9 mV | met |
| Well forward bias, regulating (own row) | 200 mV | 423.7 mV | ss_cold, 60 uA, 1.95 V | 156.3 mV to 423.7 mV | missed, out of reach |
| Well forward bias, from enable after power-up (own row) | 200 mV | 875.1 mV | ss_cold | 528.5 mV to 875.1 mV | missed, out of reach |
| AUX at the kick, regulating (own rows) | 90 % of VDD | 98.7 % | ff_hot, no load, 1.95 V | 98.7 % to 104.2 % | met |
| Routed control logic, extracted, every corner (own row) | 0 wrong bits | 0 | | slowest output 0.50 ns (ff_hot) to 1.14 ns (ss_cold) | met |
| Routed control logic, extracted, under mismatch, 50 samples (own row) | 0 wrong bits | 0 | tt | | met |
| Drawn core: open-loop output over 3VDD at 1.6 V, kit clock buffers (signoff/pumpcore.toml) | 0.90 | 0.941 | fs_hot | 0.941 to 0.998 | met |
| Drawn core: DRC (KLayout deck and Magic's full rules) and LVS (signoff/pumpcore.toml) | 0 errors, match | 0, match | | | met |

Four planted faults are caught. The level-shifter clocks swapped in the core's schematic and layout alike (LVS still matches) fail the open-loop gain row. The pump capacitor unit entered as 30 um by 3 um in schematic and layout alike takes the model's output resistance at 1.6 V to 11.6 kOhm (tt, in a run of the patched design on the working tree) and fails the output-resistance row. EN1 taken from CMP in place of EN2 in the RTL fails the logic bench, and a switch well drawn over the restore well of its branch fails LVS of the drawn core.

The model bench at 1.8 V and 60 uA, in the same CI run:

| Corner | Model | Transistors | Error | Off-switch leakage a stage | Pump efficiency, model and transistors | Regulated level and ripple (model) |
|---|---|---|---|---|---|---|
| tt | 5.199 V | 5.174 V | 0.47 % | 0.09 uA | 63.4 %, 63.9 % | 3.918 V, 88.8 mV |
| ss_cold | 5.218 V | 5.196 V | 0.43 % | 0.00 uA | 62.5 %, 63.8 % | 3.917 V, 83.6 mV |
| ss_hot | 5.168 V | 5.130 V | 0.75 % | 1.39 uA | 61.0 %, 61.5 % | 3.918 V, 90.1 mV |
| ff_hot | 5.020 V | 4.997 V | 0.46 % | 41.2 uA | 47.5 %, 45.0 % | 3.917 V, 91.1 mV |
| fs_hot | 4.935 V | 4.881 V | 1.105 % | 71.4 uA | 39.4 %, 38.8 % | 3.915 V, 85.7 mV |

The comparator's input noise, referred to the rail, is an estimate of 0.79 mV to 1.67 mV rms (fs_hot) from a .noise run of the comparator 10 mV below VREF, because ngspice has no periodic noise analysis. The pump efficiency here is that of the unregulated pump at 60 uA, not the regulated efficiency of the rows above.

![VOUT from power-up and enable at the five corners](doc/startup.png)

The plot shows the startup bench at each corner, timed from EN, drawn by `scripts/plot_runs.py startup` (which needs matplotlib) from the run folders of the CI run above: every supply rises from 0 V in 100 ns, EN rises 15 us after the ramp, and VOUT climbs from the level that the bypasses hold, VDD less 32 mV to 54 mV with the 60 uA load.

Every open item and its reason is in `signoff/pending`, which `make check` prints. The two well rows are listed as out of reach, with the records of their attempts in `doc/attempts` and `doc/failures.md`. Efficiency is missed at fs_hot alone (36.3 % at 1.8 V and 60 uA, 358 uA from the supply), where the low-threshold PMOS switches leak most (71.4 uA a stage in the model bench, against 41.2 uA at ff_hot); no design change has been tried for it yet. The substrate run on the extracted core (`make substrate`, on the design before the synthesised logic) put a peak of 121.2 uA, held for 1 ns, into the substrate from the worst junction (the stage-1 pump node at the first kicks after enable), falling below 10 uA within 1 us of enable. It was not run again with the routed logic.

The stress figure counts every terminal pair of the pump switches and restore devices except gate to bulk. The oxide pairs alone (gate to source, gate to drain, drain to source) stay 138.6 mV or more below VDD at the 20 supply and load points of the stress row (``oxide_stress_mv``). The forward bias that remains while regulating is mostly a kicked pump node at the end of a burst, when both clocks park high and the node has no conducting output switch. From enable it is the start-up regime, in which OUT is still near IN and each kicked node rises nearly VDD above it. Both are analysed in `doc/architecture.md` and `doc/failures.md`. The rows from enable judge the run from the EN edge on. Before it, during the 100 ns supply ramp and before the stage bypasses conduct, OUT1 is charged through the stage-1 input switches' p+ junctions, and IN sits up to 997.6 mV above the stage-1 well (ss_cold; 789.3 mV to 997.6 mV over the corners, `powerup_well_forward_mv`). No row judges the ramp and no run has measured its substrate current; it stands in `signoff/pending`. The device stress before EN stays 602.4 mV or more below VDD (`powerup_stress_mv`).

## Using it

You need the SKY130 PDK under `PDK_ROOT`, ngspice (with XSPICE and d_cosim), xschem, Magic, Netgen and KLayout, Icarus Verilog, Yosys, the OpenROAD flow scripts under `FLOW_HOME` (default /opt/orfs/flow) with OpenROAD and OpenSTA, Python 3 with NumPy and pytest, and the `signoff` command, which is the project's sign-off tool. `make sweeps` also needs matplotlib. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the open-items list in `signoff/pending`.

| Command | What it runs | One core | Eight cores | Non-zero exit |
|---|---|---|---|---|
| `make` | netlists the leaf cells, routes the control logic (about 70 s), draws the core, then `signoff sim` of the startup bench at tt: the whole circuit from a supply ramp with EN low to a regulated rail, 39 us simulated, with the core extracted | about 18 minutes (1058 s, measured with two to four other simulations running) | the same, one simulation | the exit status of `signoff sim`: a row of the startup bench missed, or the simulation or its post script failed. `signoff sim` does not read the open items, so the out-of-reach forward-bias row from enable makes it exit 1 |
| `make check` | netlists the leaf cells, routes the control logic with the OpenROAD flow, draws the core, runs the pytest tests of the measurement code and the model, then `signoff run` on signoff/globoost.toml (every bench at every corner, supply, load and mismatch sample that a row names, with the core and the routed logic extracted, the model, logic and flow commands, and the three faults) and on signoff/pumpcore.toml (DRC, LVS and the core bench of the drawn core, and the layout fault) | 77.7 minutes and 149.9 CPU minutes on 2 cores (`.ci/run` held to 2 cores) | 26.8 minutes and 177.2 CPU minutes in the CI run of the results above (see CI time) | the largest exit status of `signoff run`: 1 for SIGNOFF FAIL (a row missed that is not on the open-items list, a stale open item, a fault not caught, a run that could not complete), 2 for a configuration that can't be read. A pytest failure or a failed flow stops it before any simulation |

Both commands say what they run and how long it takes before they start, print no progress while the simulations run, and print the open items (`signoff/pending`) after the verdict, so that a missed row can be read against its reason. `.ci/run` installs what the checks use and then runs `make check`.

Runs outside CI, recorded in `doc/design_review.rst`:

| Command | What it runs |
|---|---|
| `make flow` | the control logic through the stock OpenROAD flow into `build/flow` (also run by `make` and `make check`), about 70 s on one core, then its timing at the slow and fast corners |
| `make sweeps` | the model bench at tt, ss_cold, ss_hot and ff_hot (not fs_hot), the model's load-line (0 to 120 uA at 1.8 V) and supply (1.6 V to 1.95 V at 60 uA) sweeps with their plots (`doc/model_load.png`, `doc/model_supply.png`), and two transistor runs that check the curves; about 8 minutes |
| `make phases` | the phase sweep at ss_cold and ff_hot, ten runs a corner, one for each fall of CMP |
| `make crossings` | the ctrl, phases, unregulated and regulation (60 uA) benches at the crossings of the specification's ranges: ss_cold, ff at 125 C and 1.6 V, ss with low resistors and capacitors, ff with high ones; about 60 CPU minutes (estimated), run one after another |
| `make substrate` | start-up at ss_cold with the kit's vertical PNPs at the two worst junctions; about 18 CPU minutes on the schematic design, not timed on the drawn core |
| `make interruptions` | the clock-stop bench at tt and ss_cold, with the clock held low and with EN held low for 20 us at 60 uA; about 5 CPU minutes a run |
| `make schematics` | types out the leaf schematics again from their scripts |
| `make layout` | draws the pump core with Magic into `build/layout/pumpcore.gds` (also run by `make` and `make check`), about a second |
| `make picture` | draws `doc/pumpcore_layout.png` and `doc/ctrl_layout.png` from the built GDS files with KLayout's Python module |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.6 V to 1.95 V |
| VSS | supply | ground |
| CLK | input | 10 MHz clock |
| EN | input | enable, active high; low resets the logic |
| VREF | input | 0.600 V reference |
| IBIAS | input | 2 uA bias current, sunk by the IP |
| VOUT | output | 3.9 V rail, 0 to 60 uA, 470 pF external |
| READY | output | high once the rail has reached its target after enable |

Hold EN low until VDD and CLK are valid and VREF and IBIAS have settled, and for at least 15 us after VDD has reached 1.6 V, so that the stage bypasses have charged the rail to VDD and the bias of the clock drivers has settled. The settling figures hold from that state: the startup bench ramps every supply from 0 V in 100 ns with EN low and raises EN 15 us after the ramp. EN raised 2 us after a 100 ns supply ramp fails the settling row at ss_cold (23.2 us, a `signoff sim` run of the startup bench outside CI, recorded in the failure notes, "Settling missed when EN follows a fast supply ramp"). READY is set by the first comparator sample that finds the rail at target after enable, so a reference that is still at 0 V when EN rises would set READY on a dead rail.

Do not stop CLK or drop EN while the rail is charged and loaded. Nothing pumps then. With EN low the stage bypasses engage only once the rail has fallen to VDD plus 0.5 V to 1.0 V, and with a stopped clock they never do, so a stage output sits up to 0.75 V below its input and the load current flows from VDD through the p+ junctions of the pump stages (745.9 mV at ss_cold with the clock held low for 20 us at 60 uA, in the clock-stop runs of `make interruptions` on the drawn core with the routed logic, recorded in `doc/design_review.rst`). EN low also cuts a running phase short, and a clock that stops inside a burst leaves the phase of its level enabled. EN low with no load was not run on this design. This is an open item after three recorded attempts (`signoff/pending`, doc/failures.md).

## Design

| Block | Source | Contents |
|---|---|---|
| nonoverlap | xschem/nonoverlap.sch | clock delay, cross-coupled NOR3 pair with delay inverters |
| clkdriver | xschem/clkdriver.sch | current-limited CK stage mirrored from NBIAS, pull-down enable latched for the phase, BS latch, PD gate |
| levelshift | xschem/levelshift.sch | N1 nfet_g5v0d10v5, P1 and P2 pfet_g5v0d10v5, bootstrap MIM of 13 units of 10 um |
| pumpstage | xschem/pumpstage.sch | four pfet_01v8_lvt switches at L=0.35 um in the stage well, two pfet_01v8_lvt restore devices in wells on PA and PB, two nfet_g5v0d10v5 gate clamps, a pfet_g5v0d10v5 bypass with its gate inverter, 2 x 60 pF pump arrays (33 units of 30 um) and 2 aux MIM arrays |
| pumpcore | spice/pumpcore.spice, drawn by layout/pumpcore.tcl | both stages and level shifters, a 20 pF reservoir on OUT1 (11 units of 30 um) and the bypass sink |
| divider | xschem/divider.sch | 13 res_high_po units, speed-up MIMs of 2 and 9 units of 23.2 um |
| comparator | xschem/comparator.sch | PMOS-input two-stage comparator with hysteresis |
| bias | xschem/bias.sch | IBIAS diode and NBIAS decoupling |
| ctrl | rtl/globoost_ctrl.sv, routed by the stock OpenROAD flow (flow/, scripts/flow/run.sh) | EN synchroniser, phase enables, bypass release, READY, in 17 sky130_fd_sc_hd cells on a 60 um by 60 um block |
| pump, globoost | spice/*.spice | levels above the leaf cells |

The control logic is synthesisable SystemVerilog (`rtl/globoost_ctrl.sv`). `scripts/flow/run.sh` runs it through the kit's stock OpenROAD flow on sky130hd (`flow/config.mk`, `flow/constraint.sdc`) to a routed block of 60 um by 60 um, repaired at the slow and fast Liberty corners. The port drives the seven clock pins directly: the flow's clock tree is removed after CTS (`flow/untree.tcl`), because its two buffer levels left EN1 about 0.5 ns late at the slow corner. The routed logic is simulated in two ways, and the choice is one of cost:

| Where | What runs | Cost |
|---|---|---|
| regulation, startup, clockstop, phases, substrate | the routed gate netlist (`build/flow/globoost_ctrl.v`), event-driven in Icarus through ngspice's d_cosim, in a subcircuit typed out by `scripts/ctrl_events.py`: transistor copies of the routed cells on each input port, so the comparator and the clock buffers see the real load, and of the output stage that drives each output port, so the pump sees real edges, plus the routed wiring of each port net from the flow's SPEF. The functional cell models have no delay, and the bridges and the logic add 0.5 ns. | 139 s against 112 s for one regulation point at tt, 1.8 V, 60 uA with the hand netlist before it (single runs on the working tree, with a Yosys netlist of the same RTL in place of the routed one). ngspice lowers trtol to 1 wherever an XSPICE device is present, which doubled the run (277 s), so the configuration keeps trtol at 7 (`set xtrtol=7`) |
| ctrl | the routed layout extracted by Magic with its kit cells (cell globoost_ctrl), at transistor level over 50 mismatch samples and every corner | trtol=1, which kit flops need at the benches' 2 ns steps (tool notes): 20 s a run at tt against 12 s for the hand netlist before it |

The other route, the extracted logic at trtol=1 in every whole-circuit bench, doubles the regulation bench (231 s against 119 s for three points in the tool notes) and would take the CI run beyond 100 minutes on 2 cores. The event-driven route leaves out the logic's own clock-to-output time and its spread over the corners, which the flow's timing (EN1 and EN2 within 1.5 ns of their edges at both corners with a 5 % derate) and the ctrl bench (slowest output at every corner) hold instead, and a d_cosim run cannot be restarted after a `reset` in ngspice, so every bench runs one transient.

The control logic samples the comparator at the rising clock edge into EN2, which enables PH2 in the clock-high half. EN1 follows EN2 at the falling edge and enables PH1 in the clock-low half. A burst therefore always starts with PH2 and ends with PH1, so no flying node is kicked twice without delivering its charge. Each clock driver starts its CK fall only once the other driver's CK is above mid-rail, so the two pump phases never overlap low. The revised pump stage (restore wells, gate clamps, bypass and edge sequence, with its budgets) is described in `doc/architecture.md`.

Every leaf schematic is typed out by a script from a table of sizes (`scripts/pumpcore_cells.py`, `scripts/sense_cells.py`, `scripts/clock/gen_sch.py`, all drawing through `scripts/schgen.py`), and each schematic says so in a text line. `make schematics` types them out again. Only the levels above the leaf cells are hand-written SPICE, and the control logic is hand-written SystemVerilog. The schematics of the timing cells (nonoverlap, clkdriver) and of the sense blocks carry estimated wire loads as capacitors to VSS, from the rule given in `scripts/clock/design.py`. The pump stage and the level shifter carry none, because they are simulated only inside the extracted core.

## Layout

![The drawn pump core](doc/pumpcore_layout.png)

The pump core (both stages, both level shifters, the OUT1 reservoir and the bypass sink) is drawn by `layout/pumpcore.tcl`, a Magic script that places the kit's device generators and MIM units and draws every wire itself. `make layout` runs it in batch into `build/layout/pumpcore.gds` in about a second. The core is 230 um by 818 um (0.188 mm2). Stage 1 sits above the centre line and stage 2 below it, each a band of devices between its two pump arrays, and branch A is the mirror image of branch B. Every n-well has n-tap rings of its own, and a substrate-tap ring to VSS surrounds each stage and each level shifter. The wells, their nets and spacings are listed in `doc/architecture.md`.

`signoff/pumpcore.toml` holds the drawn core to zero DRC errors in the kit's KLayout deck and in Magic's full rules, to an LVS match against `build/netlist/pumpcore.spice` (the core's schematic, with no wire loads), and to one row on the core alone: its open-loop no-load output at 1.6 V, over 3VDD, with kit clock buffers standing in for the clock drivers (bench `core`). `signoff/globoost.toml` simulates the core's extracted netlist (devices and capacitance, without wire resistance) in every bench. The picture above is drawn from the built GDS by `make picture` (`scripts/plot_layout.py`, which needs KLayout's Python module, as in `$PYTHON_EXE`).

The control logic is a routed block of 60 um by 60 um from the stock OpenROAD flow (`make flow`), 17 logic cells with their tap and fill cells. The flow's KLayout deck finds no violation in it, and `signoff extract` matches its extracted netlist against the flow's CDL before the ctrl bench simulates it.

![The routed control logic](doc/ctrl_layout.png)

The datasheet (`doc/datasheet.md`) gives every figure with its run, the curves and the changes made for SKY130. The design choices that differ from the plan, and the failures met while designing, are in `doc/failures.md`. The review of the plan is in `doc/design_review.rst`.

## Benches

| Bench | Circuit | Start and length | Prints |
|---|---|---|---|
| regulation | globoost, iload and vdd as parameters | VOUT at 3.9 V by .ic, 60 us at no load and 12 us at 60 uA | vout_avg, ripple_mv, idd_ua, efficiency_pct, stress_mv, well_forward_mv, ga_swing_ratio, aux_at_kick_pct |
| startup | globoost, 60 uA | every supply from 0 V in 100 ns with EN low and no initial condition, EN 15 us after the ramp (powerup_wait), 24 us from EN (after_enable) | settling_us, vout_avg, vout_at_enable, and stress_mv, oxide_stress_mv, well_forward_mv from EN; powerup_stress_mv, powerup_oxide_stress_mv, powerup_well_forward_mv before it |
| unregulated | pump with both enables high, no load, 47 pF | from rest, 10 us | voltage_gain |
| core (signoff/pumpcore.toml) | the drawn core alone, its clocks from kit clock buffers (clkbuf_16 on CK, clkbuf_4 on BS, clkbuf_1 on PD) in the order of the clock drivers, BYP low, no load, 47 pF | from rest, 10 us | voltage_gain |
| phases | ctrl and pump, one fall of CMP (cmpfall) a run, swept over one cycle by `make phases` | 1.4 us | shortest_ph_ns, shortest_pd_ns |
| ctrl | the routed control logic extracted from its layout (globoost_ctrl), CLK and EN through kit buffers, a CMP pattern of bursts and skips, EN low and high again, its outputs loaded as in the IP, trtol=1 | 4.1 us | wrong_bits, bits_checked, slowest_output_ns |
| logic (command, no corners) | the self-checking testbench and the Icarus reset test, on the RTL and on the routed netlist (`globoost/logic_bench.py`) | 20,000 random periods and the directed sequences | failures, unknown_outputs |
| flow (command, no corners) | OpenSTA on the routed netlist and its SPEF at ss_n40C_1v60 and ff_n40C_1v95, each alone, with a 5 % derate, and the flow's route and DRC reports (`globoost/flow.py`) | | setup_slack_ns, hold_slack_ns, route_violations |
| model (command) | the model's parameters from the extracted core and block runs, then the pump with both enables high at 60 uA on the transistors (`globoost/model_bench.py`) | 8 us into 47 pF from fixed levels | vout_error_pct, r_out_1v6_ohm, the parameters and the model's regulation figures |
| substrate (outside CI) | a start-up from the DC operating point with EN low, as the startup bench started before it ramped the supply, with the kit's vertical PNPs at the restore drain of stage 2 and the stage-1 pump node | EN rises at 1 us, 35 us | substrate_gate_peak_ua, substrate_gate_mean_na, substrate_pump_peak_ua, substrate_pump_mean_na |
| clockstop (outside CI) | globoost at 60 uA, the clock held low (stop_clock = 1) or EN held low (stop_clock = 0) from 4 us to 24 us | VOUT at 3.9 V by .ic, 36 us | stage_reverse_mv, stress_mv, well_forward_mv over the stop, vout_at_resume, recovery_us, vout_end |

CLK and EN reach the IP through kit clock buffers from 2 ns edges, VREF through 10 kOhm, IBIAS as 2 uA with 100 MOhm across it and VDD through 0.5 Ohm. In the startup bench the event-driven logic sits at its reset levels from the start, as EN low resets every flop, and its input bridges switch at half the final VDD; its output stages are transistor copies on VDD, so its outputs follow the ramp, but the logic's own power-up is not simulated. The load is 470 pF and a sink that draws iload above 0.5 V and proportionally less below. The Python package `globoost` measures the waveforms that each bench writes. Averages and ripple are taken between the first and the last burst start after the first 2 us, leaving out the first burst after enable, which refills a pump started from .ic levels, so they span whole regulation cycles. The supply current and the efficiency come from the supply charge, supply energy and load energy that the regulation bench integrates on capacitors inside the simulation, over the same window, so they do not depend on the time step. The regulation, startup, unregulated, ctrl and clockstop benches keep results on a 0.5 ns grid (0.1 ns for ctrl) and let the simulator's step grow to at most 2 ns. The phases and substrate benches, outside CI, keep their earlier steps (0.1 ns and 0.5 ns). Every run uses the KLU solver (`[spice] options` in the configuration). Settling uses the output averaged over a sliding 1 us window. `stress_mv` is the largest excess over VDD of any terminal pair of a pump switch or restore device, from levels held for 1 ns or more. The gate clamps and the bypass devices are 5 V devices and are left out. Gate to bulk is left out, because a gate far below its well is reached only with the channel inverted, and the oxide then sees the source potential. `well_forward_mv` is the largest level, held for 1 ns, of any p+ net above its well: IN, PA and PB over the stage well, GA over the restore well on PA and GB over the one on PB. The ctrl bench checks every stored bit of EN1, EN2, BYP and READY against the logic function at each clock edge and EN fall. The benches probe nets inside the drawn core by their flat names in its extracted netlist (for example `xdut.xpump.xcore.xstage1_pa` for PA of stage 1).

## CI time

Every locked row runs at every corner it names, and the project's own rows add the ctrl bench and the output-resistance row. signoff/globoost.toml runs 45 transistor-level runs of the whole circuit with the extracted core (20 regulation points, 5 efficiency points, 10 mismatch samples, 5 startup, 5 unregulated), 55 runs of the ctrl bench on the extracted routed logic (5 corners and 50 mismatch samples, trtol=1), 5 runs of the model bench and 5 of the parameters bench, and the logic and flow commands. Its faults add 5 unregulated runs, 5 parameters runs and one logic run, each after its own build. The build runs the OpenROAD flow once (about 70 s on one core). signoff/pumpcore.toml adds DRC in both decks, LVS and extraction, 5 runs of the core bench and the layout fault (one more layout and LVS). Each ngspice run uses one core. The clock-stop and phase benches are not in CI.

The CI run of the results above, on a clean clone with all 8 cores of this machine, took 69.9 minutes and 483.5 CPU minutes (user and system time of every process that `.ci/run` started) and ended with exit 0. The check no longer fits the 100 minutes that CI may take on 2 cores. A run of the same commit held to 2 cores by its CPU affinity was stopped after its first two simulations, the no-load regulation points at tt, which took about 10.2 CPU minutes each, against 17 to 20 minutes for the same points in the 8-core run, where eight simulations share the memory. Scaled by that ratio, the whole check needs about 250 to 290 CPU minutes on 2 cores, or 125 to 145 minutes of wall time; the whole check was not run on 2 cores on this machine. The 2-core CI run of an earlier session (the commit "Start the event-driven logic at its reset levels (BYP complemented inside Icarus), add the model's sweep plots and the ripple plot script, and record the first CI run with the routed logic") took 77.7 minutes and 149.9 CPU minutes, with four corners and the startup bench from the operating point, and the 8-core CI run of the commit "Leave the first burst after enable out of the regulation window, and write the datasheet" took 177.2 CPU minutes, against 483.5 here. The fifth corner, the 15 us wait before EN in each startup run and slower simulations on this machine make the difference: the earlier startup bench at tt took 772 CPU seconds here with seven or eight other simulations running, against the 264 s recorded in the earlier session with seven. The no-load regulation runs (60 us each) take the largest share. The CI run of the commit "Label the two device-figure windows in the start-up log, say that the logic's own power-up is not simulated, and correct two descriptions of the runs" (8 cores, a folder made by mktemp) took 90.6 minutes and 629.7 CPU minutes and ended in SIGNOFF FAIL for signoff/globoost.toml: the no-load regulation point at fs_hot, 1.6 V ran past signoff's 30-minute limit for one simulation, so five regulation rows gave no result, and every value that the run did write equals that of the run above. The regulation bench now allows 60 minutes a simulation; no CI run of that change has been made. The CI time stands in `signoff/pending` until the check is cut.

The run was cut from 473 CPU minutes by three changes: the KLU solver (about 1.7 times faster with the same results), a step limit of 2 ns in place of 0.5 ns (figures within 1 % of a 0.1 ns reference in a 5 us run at tt, 1.8 V, 60 uA), and shorter runs where the figure allows it (12 us in place of 25 us for the regulation points at 60 uA, 25 us in place of 35 us for start-up). Over the shorter window at 60 uA, read from the waveforms of the earlier 25 us runs, the averages moved by at most 2 mV and 1 % of efficiency, and the peak figures (ripple, stress, forward bias) read up to 30 mV lower, because fewer bursts are seen. The longer step moves peaks the other way: on the schematic design before the OUT1 reservoir, the worst regulation stress (ss_cold, 60 uA, 1.6 V) read -6.0 mV with the 2 ns step against -28.1 mV in a CI run with the 0.5 ns step and 25 us, and -33.5 mV when that run is read over its first 10 us only.
