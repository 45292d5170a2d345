* pumpcore, a few lines in the form that Magic extracts
.subckt pumpcore VDD VSS CKA CKB BSA BSB PDA PDB BYP NBIAS VOUT
X0 xstage2_pa CKA sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X1 xstage2_pa CKA sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X2 xstage2_pa CKA sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X3 xstage2_ga auxa sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X4 xstage2_ga auxa sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 out1 xstage2_ga xstage2_pa VOUT sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X6 xstage2_pa xstage2_ga out1 VOUT sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29
+ as=0.725 ps=5.29 w=5 l=0.35
X7 xstage2_pa out1 xstage2_ga xstage2_pa sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
Cw0 xstage2_pa CKA 1.5e-15
Cw1 CKA xstage2_pa 1e-15
Cw2 auxa VSS 4e-15
Cw3 auxa xstage2_ga 8e-15
Cw4 auxa PDA 3e-15
.ends pumpcore
