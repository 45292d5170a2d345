* globoost control logic

* Positive-edge flop with active-low asynchronous reset, static and without
* ratioed nodes. The kit flop netlists carry no diffusion area, so their
* storage nodes hold only a few fC, under the simulator's charge tolerance
* (chgtol, 1e-14 C). The step control then lets a clock edge pass in one
* 0.5 ns step, and a kit latch can settle in the wrong state. Each storage
* node here carries 4 um2 of gate, well above that tolerance.
.subckt ctrl_flop CLK D RB Q VDD VSS

* reset and clock polarities
xreset_p reset RB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xreset_n reset RB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclock_p clock_n CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclock_n clock_n CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclock_pp clock_p clock_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclock_pn clock_p clock_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* master input, open while CLK is low, stacked devices at twice the inverter width
xmaster_in_p1 master_in_p D VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmaster_in_p2 master clock_p master_in_p VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmaster_in_n2 master clock_n master_in_n VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmaster_in_n1 master_in_n D VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* master store, NOR with reset so that reset stores a 0, series PMOS at four times the NMOS
xmaster_nor_p1 master_nor_p reset VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmaster_nor_p2 master_out master master_nor_p VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmaster_nor_n1 master_out master VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmaster_nor_n2 master_out reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* master feedback, closed while CLK is high, minimum stack since it only holds
xmaster_fb_p1 master_fb_p master_out VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmaster_fb_p2 master clock_n master_fb_p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmaster_fb_n2 master clock_p master_fb_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmaster_fb_n1 master_fb_n master_out VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave input, open while CLK is high, stacked devices at twice the inverter width
xslave_in_p1 slave_in_p master_out VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xslave_in_p2 slave clock_n slave_in_p VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xslave_in_n2 slave clock_p slave_in_n VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xslave_in_n1 slave_in_n master_out VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* slave store, NOR with reset, series PMOS at four times the NMOS
xslave_nor_p1 slave_nor_p reset VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xslave_nor_p2 slave_out slave slave_nor_p VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xslave_nor_n1 slave_out slave VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xslave_nor_n2 slave_out reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave feedback, closed while CLK is low, minimum stack since it only holds
xslave_fb_p1 slave_fb_p slave_out VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xslave_fb_p2 slave clock_p slave_fb_p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xslave_fb_n2 slave clock_n slave_fb_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xslave_fb_n1 slave_fb_n slave_out VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffer, so that the load never sits on the store
xout_p Q slave VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xout_n Q slave VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* storage capacitors, 2 um2 of gate to each rail on every store
xmaster_cap_n VSS master VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmaster_cap_p VDD master VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmaster_out_cap_n VSS master_out VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmaster_out_cap_p VDD master_out VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslave_cap_n VSS slave VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslave_cap_p VDD slave VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslave_out_cap_n VSS slave_out VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslave_out_cap_p VDD slave_out VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Estimated wire loads until the logic is drawn, at 0.1 fF/um of minimum-width
* route as in the clock cells (scripts/clock/design.py). A net inside one gate
* group counts 20 um, a net between groups 50 um, and a net that leaves the
* cell its whole route to the receiver.
CW1 reset VSS 2f
CW2 clock_n VSS 2f
CW3 clock_p VSS 2f
CW4 master VSS 2f
CW5 master_out VSS 2f
CW6 slave VSS 2f
CW7 slave_out VSS 2f

.ends ctrl_flop

.subckt ctrl CLK EN CMP EN1 EN2 BYP READY VDD VSS

* tie high
xtie VSS VSS VDD VDD high nc_low sky130_fd_sc_hd__conb_1

* Synchronise EN. Every flop is reset by EN itself and is qualified through its
* D input, so that no reset is released next to a clock edge that the flop samples.
xsync1 CLK high EN sync1 VDD VSS ctrl_flop
xsync2 CLK sync1 EN enabled VDD VSS ctrl_flop

* sample CMP for the CLK-high phase
xen2_gate CMP enabled VSS VSS VDD VDD en2_next sky130_fd_sc_hd__and2_1
xen2 CLK en2_next EN EN2 VDD VSS ctrl_flop

* Let PH1 follow only a PH2 that ran, at the falling edge. A burst then always
* ends with PH1 and resumes with PH2, so no flying node is kicked twice.
xclock_n CLK VSS VSS VDD VDD clock_n sky130_fd_sc_hd__inv_1
xen1_gate EN2 enabled VSS VSS VDD VDD en1_next sky130_fd_sc_hd__and2_1
xen1 clock_n en1_next EN EN1 VDD VSS ctrl_flop

* Bypass the pump stages until one whole PH1 has run. In the first PH2 stage 2
* refills from OUT1 before stage 1 has delivered anything, so the stage-1
* bypass must still hold OUT1 at VDD then.
xpumped_gate EN1 pumped enabled VSS VSS VDD VDD pumped_next sky130_fd_sc_hd__o21a_1
xpumped clock_n pumped_next EN pumped VDD VSS ctrl_flop
xbypass pumped VSS VSS VDD VDD BYP sky130_fd_sc_hd__inv_1

* mark the first CMP sample after enable
xarm CLK enabled EN armed VDD VSS ctrl_flop

* set READY on the first sample that finds the rail at target
xen2n EN2 VSS VSS VDD VDD en2_n sky130_fd_sc_hd__inv_1
xready_set armed en2_n READY VSS VSS VDD VDD ready_hold sky130_fd_sc_hd__a21o_1
xready_gate ready_hold enabled VSS VSS VDD VDD ready_next sky130_fd_sc_hd__and2_1
xready CLK ready_next EN READY VDD VSS ctrl_flop

* wire loads between groups, 50 um
CW1 CLK VSS 5f
CW2 EN VSS 5f
CW3 enabled VSS 5f
CW4 clock_n VSS 5f

* wire loads inside a group, 20 um
CW5 high VSS 2f
CW6 sync1 VSS 2f
CW7 en2_next VSS 2f
CW8 en1_next VSS 2f
CW9 pumped_next VSS 2f
CW10 pumped VSS 2f
CW11 armed VSS 2f
CW12 en2_n VSS 2f
CW13 ready_hold VSS 2f
CW14 ready_next VSS 2f

* Routes that leave the cell, with ctrl beside nonoverlap at the edge of the
* pump core. EN1 and EN2 run 100 um to nonoverlap and READY 200 um to the
* port. BYP runs 100 um to the core edge, and the extracted core carries its
* wiring across both stages. CMP is loaded here for its 100 um from the
* comparator, whose own netlist holds only the part inside it.
CW15 CMP VSS 10f
CW16 EN1 VSS 10f
CW17 EN2 VSS 10f
CW18 BYP VSS 10f
CW19 READY VSS 20f

.ends ctrl
