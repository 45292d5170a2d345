* globoost control logic

.subckt ctrl CLK EN CMP EN1 EN2 BYP READY VDD VSS

* tie high
xtie VSS VSS VDD VDD high nc_low sky130_fd_sc_hd__conb_1

* synchronise EN, reset while EN is low
xsync1 CLK high EN VSS VSS VDD VDD sync1 sky130_fd_sc_hd__dfrtp_1
xsync2 CLK sync1 EN VSS VSS VDD VDD enabled sky130_fd_sc_hd__dfrtp_1

* sample CMP for the CLK-high phase
xen2 CLK CMP enabled VSS VSS VDD VDD EN2 sky130_fd_sc_hd__dfrtp_1

* Let PH1 follow only a PH2 that ran, at the falling edge. A burst then always
* ends with PH1 and resumes with PH2, so no flying node is kicked twice.
xen1 CLK EN2 enabled VSS VSS VDD VDD EN1 sky130_fd_sc_hd__dfrtn_1

* Bypass the pump stages until one whole PH1 has run. In the first PH2 stage 2
* refills from OUT1 before stage 1 has delivered anything, so the stage-1
* bypass must still hold OUT1 at VDD then.
xpumped CLK EN1 enabled VSS VSS VDD VDD pumped sky130_fd_sc_hd__dfrtn_1
xbypass pumped VSS VSS VDD VDD BYP sky130_fd_sc_hd__inv_1

* mark the first CMP sample after enable
xarm CLK high enabled VSS VSS VDD VDD armed sky130_fd_sc_hd__dfrtp_1

* set READY on the first sample that finds the rail at target
xen2n EN2 VSS VSS VDD VDD en2_n sky130_fd_sc_hd__inv_1
xready_set armed en2_n READY VSS VSS VDD VDD ready_next sky130_fd_sc_hd__a21o_1
xready CLK ready_next enabled VSS VSS VDD VDD READY sky130_fd_sc_hd__dfrtp_1

.ends ctrl
