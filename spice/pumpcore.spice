* globoost pump core

.subckt pumpcore VDD VSS CKA CKB BSA BSB PDA PDB BYP NBIAS VOUT

* auxiliary clocks, 0 to 2VDD
xshifta BSA PDA AUXA VDD VSS levelshift
xshiftb BSB PDB AUXB VDD VSS levelshift

* two doubler stages in series, each in its own well
xstage1 VDD OUT1 CKA CKB AUXA AUXB BYP BYPN BG2 REFSINK1 BG1 VSS pumpstage
xstage2 OUT1 VOUT CKA CKB AUXA AUXB BYP BYPN SINK REFSINK2 BG2 VSS pumpstage

* Bypass comparator sinks: 50 nA for each reference and 1 uA for BG2. Stage
* 1's BG sinks through BG2, so it draws nothing from OUT1 until stage 2 has
* engaged, and OUT1 is not pulled down while it floats.
xsink SINK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xrefsink1 REFSINK1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xrefsink2 REFSINK2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0

* Discharge VOUT at about 40 uA while BYP is high and stage 2's bypass is still
* off. OUT1 floats then and sinks slowly under the 50 nA reference, so with a
* light load VOUT must come down to it before VOUT - OUT1 exceeds VDD. BG2
* gates the chain, so it lets go as soon as stage 2 has engaged.
xdischarge_top VOUT BG2 DISCHARGE1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdischarge_enable DISCHARGE1 BYP DISCHARGE2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdischarge DISCHARGE2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=80 L=2 nf=8 ad=11.6 as=13.92 pd=87.92 ps=105.5 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0

* BYP inverted for the level shifters of the bypass override
xbypn_p BYPN BYP VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0
xbypn_n BYPN BYP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0

.ends pumpcore
