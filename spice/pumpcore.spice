* globoost pump core

.subckt pumpcore VDD VSS CKA CKB BSA BSB PDA PDB BYP NBIAS VOUT

* auxiliary clocks, 0 to 2VDD
xshifta BSA PDA AUXA VDD VSS levelshift
xshiftb BSB PDB AUXB VDD VSS levelshift

* two doubler stages in series, each in its own well
xstage1 VDD OUT1 CKA CKB AUXA AUXB BYP BG2 BG1 VSS pumpstage
xstage2 OUT1 VOUT CKA CKB AUXA AUXB BYP SINK BG2 VSS pumpstage

* OUT1 reservoir, 11 units of 30 um (20.0 pF): carries the first refill of
* stage 2 after enable and the leakage of OUT1 between bursts
xres0 OUT1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xres1 OUT1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xres2 OUT1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xres3 OUT1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xres4 OUT1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xres5 OUT1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xres6 OUT1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xres7 OUT1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xres8 OUT1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xres9 OUT1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xres10 OUT1 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1

* Bypass gates pull down through a 50 nA sink, stage 1 only through stage 2's
* gate. With EN low and the rail up, MBU of stage 2 holds BG2 at VOUT until
* VOUT has fallen to about VDD + 1 V, so OUT1 is never bypassed to VDD while
* VOUT is still high.
xsink SINK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0

.ends pumpcore
