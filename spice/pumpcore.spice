* globoost pump core

.subckt pumpcore VDD VSS CKA CKB BSA BSB PDA PDB BYP NBIAS VOUT

* auxiliary clocks, 0 to 2VDD
xshifta BSA PDA AUXA VDD VSS levelshift
xshiftb BSB PDB AUXB VDD VSS levelshift

* two doubler stages in series, each in its own well
xstage1 VDD OUT1 CKA CKB AUXA AUXB BYP BG2 BG1 VSS pumpstage
xstage2 OUT1 VOUT CKA CKB AUXA AUXB BYP SINK BG2 VSS pumpstage

* Bypass gates pull down through a 50 nA sink, stage 1 only through stage 2's
* gate. With EN low and the rail up, MBU of stage 2 holds BG2 at VOUT until
* VOUT has fallen to about VDD + 1 V, so OUT1 is never bypassed to VDD while
* VOUT is still high.
xsink SINK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0

.ends pumpcore
