* globoost regulated charge pump

.subckt globoost VDD VSS CLK EN VREF IBIAS VOUT READY

xbias IBIAS NBIAS VDD VSS bias

* regulation loop
xdivider VOUT TAP VSS divider
xcompare VREF TAP NBIAS CMP VDD VSS comparator

* A stopped clock acts as EN low: the logic resets, BYP rises, and the
* resumed clock goes through the EN synchroniser as at start-up.
xwatch CLK NBIAS RUN VDD VSS clockwatch
xenable EN RUN VSS VSS VDD VDD ENABLE sky130_fd_sc_hd__and2_1
xctrl CLK ENABLE CMP EN1 EN2 BYP READY VDD VSS ctrl

xpump VDD VSS CLK EN1 EN2 BYP NBIAS VOUT pump

.ends globoost
