* globoost regulated charge pump

.subckt globoost VDD VSS CLK EN VREF IBIAS VOUT READY

xbias IBIAS NBIAS VDD VSS bias

* regulation loop
xdivider VOUT TAP VSS divider
xcompare VREF TAP NBIAS CMP VDD VSS comparator
xctrl CLK EN CMP EN1 EN2 BYP READY VDD VSS ctrl

xpump VDD VSS CLK EN1 EN2 BYP NBIAS VOUT pump

.ends globoost
