* globoost pump core

.subckt pumpcore VDD VSS CKA CKB BSA BSB PDA PDB BYP NBIAS VOUT

* auxiliary clocks, 0 to 2VDD
xshifta BSA PDA AUXA VDD VSS levelshift
xshiftb BSB PDB AUXB VDD VSS levelshift

* two doubler stages in series, each in its own well
xstage1 VDD OUT1 CKA CKB AUXA AUXB BYP NBIAS VSS pumpstage
xstage2 OUT1 VOUT CKA CKB AUXA AUXB BYP NBIAS VSS pumpstage

.ends pumpcore
