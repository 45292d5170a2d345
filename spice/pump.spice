* globoost pump

.subckt pump VDD VSS CLK EN1 EN2 BYP NBIAS VOUT

* phases
xphase CLK EN1 EN2 PH1 PH2 VDD VSS nonoverlap

* current-limited drivers, each CK falling only after the other has risen
xdrivea PH1 NBIAS CKB CKA BSA PDA VDD VSS clkdriver
xdriveb PH2 NBIAS CKA CKB BSB PDB VDD VSS clkdriver

xcore VDD VSS CKA CKB BSA BSB PDA PDB BYP NBIAS VOUT pumpcore

.ends pump
