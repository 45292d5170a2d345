v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Pump stage} 0 -400 0 0 0.4 0.4 {}
T {typed out by scripts/pumpcore_cells.py} 0 -360 0 0 0.2 0.2 {}
C {devices/ipin.sym} 0 -300 0 0 {name=P_IN lab=IN}
C {devices/opin.sym} 0 -260 0 0 {name=P_OUT lab=OUT}
C {devices/ipin.sym} 0 -220 0 0 {name=P_CKA lab=CKA}
C {devices/ipin.sym} 0 -180 0 0 {name=P_CKB lab=CKB}
C {devices/ipin.sym} 0 -140 0 0 {name=P_AUXA lab=AUXA}
C {devices/ipin.sym} 0 -100 0 0 {name=P_AUXB lab=AUXB}
C {devices/ipin.sym} 0 -60 0 0 {name=P_BYP lab=BYP}
C {devices/iopin.sym} 0 -20 0 0 {name=P_BGI lab=BGI}
C {devices/iopin.sym} 0 20 0 0 {name=P_BG lab=BG}
C {devices/iopin.sym} 0 60 0 0 {name=P_VSS lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=MIA W=40 L=0.35 nf=8 mult=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 1 {name=p1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 280 -300 0 0 {name=p2 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 320 -270 0 1 {name=p3 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 320 -300 0 1 {name=p4 sig_type=std_logic lab=OUT}
T {W=40: about 0.1 V drop at 250 uA, ss_cold} 360 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -100 0 0 {name=MOA W=40 L=0.35 nf=8 mult=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 1 {name=p5 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 280 -100 0 0 {name=p6 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 320 -70 0 1 {name=p7 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 320 -100 0 1 {name=p8 sig_type=std_logic lab=OUT}
T {W=40: kicked node within 0.2 V of the well at the limited current} 360 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 100 0 0 {name=MRA W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=p9 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 280 100 0 0 {name=p10 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 320 130 0 1 {name=p11 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 320 100 0 1 {name=p12 sig_type=std_logic lab=PA}
T {weak on purpose: restores GA to PA over a half period but keeps the AUX step that comes before PA falls; own well on PA, since GA falls more than VDD below OUT} 360 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 300 0 0 {name=MCA W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=p13 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 280 300 0 0 {name=p14 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 320 330 0 1 {name=p15 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 320 300 0 1 {name=p16 sig_type=std_logic lab=VSS}
T {clamp: holds GA within one 5 V NMOS threshold of IN (0.8 V to 1.4 V at 0.3 uA with body effect, device probe in the design review), so MIA keeps its oxide at start-up; n+ only, so no p+ junction on IN in the well on PA} 360 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -200 0 0 {name=CPA[43:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -230 0 1 {name=p17 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 700 -170 0 1 {name=p18 sig_type=std_logic lab=CKA}
T {pump, 80.2 pF: droop under 0.2 V at 10 pC} 740 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 100 0 0 {name=CAA[1:0] model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 70 0 1 {name=p19 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 700 130 0 1 {name=p20 sig_type=std_logic lab=AUXA}
T {aux, 0.153 pF: about 0.8 of the AUX swing onto GA} 740 140 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 900 -200 0 0 {name=CW1 gnd=VSS value=0.802p m=1}
C {devices/lab_pin.sym} 900 -210 0 1 {name=p21 sig_type=std_logic lab=CKA}
T {wire load, estimate} 920 -180 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 900 0 0 0 {name=CW2 gnd=VSS value=300f m=1}
C {devices/lab_pin.sym} 900 -10 0 1 {name=p22 sig_type=std_logic lab=PA}
T {wire load, estimate} 920 20 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 900 200 0 0 {name=CW3 gnd=VSS value=15f m=1}
C {devices/lab_pin.sym} 900 190 0 1 {name=p23 sig_type=std_logic lab=GA}
T {wire load, estimate} 920 220 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 900 400 0 0 {name=CW4 gnd=VSS value=0.0015p m=1}
C {devices/lab_pin.sym} 900 390 0 1 {name=p24 sig_type=std_logic lab=AUXA}
T {wire load, estimate} 920 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=MIB W=40 L=0.35 nf=8 mult=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=p25 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=p26 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=p27 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=p28 sig_type=std_logic lab=OUT}
T {W=40: about 0.1 V drop at 250 uA, ss_cold} 1260 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -100 0 0 {name=MOB W=40 L=0.35 nf=8 mult=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=p29 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=p30 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=p31 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=p32 sig_type=std_logic lab=OUT}
T {W=40: kicked node within 0.2 V of the well at the limited current} 1260 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 100 0 0 {name=MRB W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 1 {name=p33 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1180 100 0 0 {name=p34 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1220 130 0 1 {name=p35 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 1220 100 0 1 {name=p36 sig_type=std_logic lab=PB}
T {weak on purpose: restores GB to PB over a half period but keeps the AUX step that comes before PB falls; own well on PB, since GB falls more than VDD below OUT} 1260 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 300 0 0 {name=MCB W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=p37 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1180 300 0 0 {name=p38 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1220 330 0 1 {name=p39 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 1220 300 0 1 {name=p40 sig_type=std_logic lab=VSS}
T {clamp: holds GB within one 5 V NMOS threshold of IN (0.8 V to 1.4 V at 0.3 uA with body effect, device probe in the design review), so MIB keeps its oxide at start-up; n+ only, so no p+ junction on IN in the well on PB} 1260 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -200 0 0 {name=CPB[43:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -230 0 1 {name=p41 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1600 -170 0 1 {name=p42 sig_type=std_logic lab=CKB}
T {pump, 80.2 pF: droop under 0.2 V at 10 pC} 1640 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 100 0 0 {name=CAB[1:0] model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 70 0 1 {name=p43 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 1600 130 0 1 {name=p44 sig_type=std_logic lab=AUXB}
T {aux, 0.153 pF: about 0.8 of the AUX swing onto GB} 1640 140 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 1800 -200 0 0 {name=CW5 gnd=VSS value=0.802p m=1}
C {devices/lab_pin.sym} 1800 -210 0 1 {name=p45 sig_type=std_logic lab=CKB}
T {wire load, estimate} 1820 -180 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 1800 0 0 0 {name=CW6 gnd=VSS value=300f m=1}
C {devices/lab_pin.sym} 1800 -10 0 1 {name=p46 sig_type=std_logic lab=PB}
T {wire load, estimate} 1820 20 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 1800 200 0 0 {name=CW7 gnd=VSS value=15f m=1}
C {devices/lab_pin.sym} 1800 190 0 1 {name=p47 sig_type=std_logic lab=GB}
T {wire load, estimate} 1820 220 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 1800 400 0 0 {name=CW8 gnd=VSS value=0.0015p m=1}
C {devices/lab_pin.sym} 1800 390 0 1 {name=p48 sig_type=std_logic lab=AUXB}
T {wire load, estimate} 1820 420 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 0 200 0 0 {name=CW9 gnd=VSS value=80f m=1}
C {devices/lab_pin.sym} 0 190 0 1 {name=p49 sig_type=std_logic lab=OUT}
T {wire load, estimate} 20 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 -300 0 0 {name=MBP W=50 L=0.5 nf=10 mult=1 ad=7.25 as=8.7 pd=52.9 ps=63.48 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -330 0 1 {name=p50 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 2280 -300 0 0 {name=p51 sig_type=std_logic lab=BG}
C {devices/lab_pin.sym} 2320 -270 0 1 {name=p52 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2320 -300 0 1 {name=p53 sig_type=std_logic lab=OUT}
T {W=50: 430 Ohm at ss_cold with 1.6 V of gate drive, under 0.2 V at the first refill of the next stage; 5 V device, its gate swings to OUT} 2360 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 0 0 0 {name=MBU W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=p54 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2280 0 0 0 {name=p55 sig_type=std_logic lab=BYP}
C {devices/lab_pin.sym} 2320 30 0 1 {name=p56 sig_type=std_logic lab=BG}
C {devices/lab_pin.sym} 2320 0 0 1 {name=p57 sig_type=std_logic lab=OUT}
T {weak: loses to MBN when BYP rises with OUT still high} 2360 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 200 0 0 {name=MBN W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2320 170 0 1 {name=p58 sig_type=std_logic lab=BG}
C {devices/lab_pin.sym} 2280 200 0 0 {name=p59 sig_type=std_logic lab=BYP}
C {devices/lab_pin.sym} 2320 230 0 1 {name=p60 sig_type=std_logic lab=BGI}
C {devices/lab_pin.sym} 2320 200 0 1 {name=p61 sig_type=std_logic lab=VSS}
T {pulls BG down into BGI: the next stage's bypass gate in stage 1, a 50 nA sink in the last stage, so stage 1 bypasses only once the last stage does} 2360 240 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 2600 0 0 0 {name=CW10 gnd=VSS value=10f m=1}
C {devices/lab_pin.sym} 2600 -10 0 1 {name=p62 sig_type=std_logic lab=BG}
T {wire load, estimate} 2620 20 0 0 0.15 0.15 {}
T {MIA, MIB, MOA, MOB and MBP sit in the stage n-well on OUT; MRA in a well on PA and MRB in a well on PB; the clamps MCA and MCB are 5 V NMOS in the substrate} 0 300 0 0 0.2 0.2 {}
