v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -100 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 1800 200 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -200 250 0 0 {name=p3 lab=CKA}
C {devices/ipin.sym} -200 950 0 0 {name=p4 lab=CKB}
C {devices/ipin.sym} -200 100 0 0 {name=p5 lab=AUXA}
C {devices/ipin.sym} -200 800 0 0 {name=p6 lab=AUXB}
C {devices/ipin.sym} -400 -140 0 0 {name=p7 lab=BYP}
C {devices/iopin.sym} 200 1700 0 0 {name=p8 lab=BGI}
C {devices/iopin.sym} 1300 1480 0 0 {name=p9 lab=BG}
C {devices/iopin.sym} -400 -100 0 0 {name=p10 lab=VSS}
T {Pump stage} 0 -260 0 0 0.6 0.6 {}
T {typed out by scripts/pumpcore_cells.py} 0 -210 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 30 0 0 {name=CAA[1:0] model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
T {aux, 0.153 pF: about 0.8 of the AUX swing onto GA} -100 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -30 0 0 {name=MCA W=0.42 L=2 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {MCA: clamp: holds GA within one 5 V NMOS threshold of IN (0.8 V to 1.4 V at 0.3 uA with body effect), so MIA keeps its oxide at start-up; n+ only, so no p+ on IN in the well on PA} -100 400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -30 0 0 {name=MRA W=2 L=0.5 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {MRA: W=2 L=0.5: pulls GA down to PA within about 1 ns after the bootstrap step, which holds the restore well within about 0.2 V at ff_hot; own well on PA, since GA falls more than VDD below OUT} -100 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=MIA W=40 L=0.35 nf=8 mult=1 ad=5.8 pd=42.32 as=7.25 ps=52.9 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {W=40: about 0.1 V drop at 250 uA, ss_cold} 760 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 130 0 0 {name=CPA[32:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {pump, 60.2 pF: droop about 0.17 V at the 10 pC of the slow corners and 0.28 V at ff_hot} 900 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 130 0 0 {name=MOA W=40 L=0.35 nf=8 mult=1 ad=5.8 pd=42.32 as=7.25 ps=52.9 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {W=40: kicked node within 0.2 V of the well at the limited current} 1360 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 730 0 0 {name=CAB[1:0] model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
T {aux, 0.153 pF: about 0.8 of the AUX swing onto GB} -100 1020 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 670 0 0 {name=MCB W=0.42 L=2 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {MCB: clamp: holds GB within one 5 V NMOS threshold of IN (0.8 V to 1.4 V at 0.3 uA with body effect), so MIB keeps its oxide at start-up; n+ only, so no p+ on IN in the well on PB} -100 1100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 670 0 0 {name=MRB W=2 L=0.5 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {MRB: W=2 L=0.5: pulls GB down to PB within about 1 ns after the bootstrap step, which holds the restore well within about 0.2 V at ff_hot; own well on PB, since GB falls more than VDD below OUT} -100 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 700 0 0 {name=MIB W=40 L=0.35 nf=8 mult=1 ad=5.8 pd=42.32 as=7.25 ps=52.9 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {W=40: about 0.1 V drop at 250 uA, ss_cold} 760 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 830 0 0 {name=CPB[32:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {pump, 60.2 pF: droop about 0.17 V at the 10 pC of the slow corners and 0.28 V at ff_hot} 900 1060 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 830 0 0 {name=MOB W=40 L=0.35 nf=8 mult=1 ad=5.8 pd=42.32 as=7.25 ps=52.9 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {W=40: kicked node within 0.2 V of the well at the limited current} 1360 850 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -200 600 0 0 {name=l1 sig_type=std_logic lab=IN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 1400 0 0 {name=MBP W=50 L=0.5 nf=10 mult=1 ad=7.25 pd=52.9 as=8.7 ps=63.48 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {MBP: W=50: 430 Ohm at ss_cold with 1.6 V of gate drive, under 0.2 V at the first refill of the next stage; 5 V device, its gate swings to OUT} -200 1820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1400 0 0 {name=MBU W=0.42 L=1 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {weak: loses to MBN when BYP rises with OUT still high} 460 1420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1560 0 0 {name=MBN W=2 L=0.5 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {pulls BG down into BGI: the next stage's bypass gate in stage 1, a 50 nA sink in the last stage, so stage 1 bypasses only once the last stage does} 460 1580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -200 1300 0 0 {name=l2 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1600 1500 0 1 {name=l3 sig_type=std_logic lab=OUT}
T {MIA, MIB, MOA, MOB and MBP sit in the stage n-well on OUT; MRA in a well on PA, MRB in a well on PB; the clamps MCA and MCB are 5 V NMOS in the substrate} -200 1900 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l5 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l6 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l7 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1280 130 0 0 {name=l9 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l10 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 220 670 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 640 0 1 {name=l12 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 380 670 0 0 {name=l13 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 420 670 0 1 {name=l14 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 720 700 0 1 {name=l15 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1280 830 0 0 {name=l16 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 1320 830 0 1 {name=l17 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1020 1400 0 1 {name=l18 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 420 1370 0 1 {name=l19 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 420 1400 0 1 {name=l20 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 420 1560 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 0 0 1 {name=l22 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 180 -30 0 1 {name=l23 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 720 30 0 1 {name=l24 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} -100 100 0 1 {name=l25 sig_type=std_logic lab=AUXA}
C {devices/lab_pin.sym} 0 700 0 1 {name=l26 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 180 670 0 1 {name=l27 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 720 730 0 1 {name=l28 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} -100 800 0 1 {name=l29 sig_type=std_logic lab=AUXB}
C {devices/lab_pin.sym} 380 1400 0 1 {name=l30 sig_type=std_logic lab=BYP}
N 0 0 100 10 {lab=GA}
N 100 10 180 0 {lab=GA}
N 180 0 220 0 {lab=GA}
N 220 0 420 0 {lab=GA}
N 420 0 680 0 {lab=GA}
N 180 -30 180 -60 {lab=IN}
N 180 -60 220 -60 {lab=IN}
N 220 -60 220 -100 {lab=IN}
N 0 60 0 100 {lab=AUXA}
N 0 100 -200 100 {lab=AUXA}
N 720 30 720 100 {lab=PA}
N 720 100 900 110 {lab=PA}
N 900 110 1000 100 {lab=PA}
N 1000 100 1320 100 {lab=PA}
N 1000 160 1000 200 {lab=CKA}
N 1000 200 900 210 {lab=CKA}
N 900 210 900 250 {lab=CKA}
N 900 250 -200 250 {lab=CKA}
N -100 100 -100 110 {lab=AUXA}
N 1320 160 1320 200 {lab=OUT}
N 1320 200 1600 200 {lab=OUT}
N 720 -30 720 -100 {lab=IN}
N 720 -100 -200 -100 {lab=IN}
N 0 700 100 710 {lab=GB}
N 100 710 180 700 {lab=GB}
N 180 700 220 700 {lab=GB}
N 220 700 420 700 {lab=GB}
N 420 700 680 700 {lab=GB}
N 180 670 180 640 {lab=IN}
N 180 640 220 640 {lab=IN}
N 220 640 220 600 {lab=IN}
N 0 760 0 800 {lab=AUXB}
N 0 800 -200 800 {lab=AUXB}
N 720 730 720 800 {lab=PB}
N 720 800 900 810 {lab=PB}
N 900 810 1000 800 {lab=PB}
N 1000 800 1320 800 {lab=PB}
N 1000 860 1000 900 {lab=CKB}
N 1000 900 900 910 {lab=CKB}
N 900 910 900 950 {lab=CKB}
N 900 950 -200 950 {lab=CKB}
N -100 800 -100 810 {lab=AUXB}
N 1320 860 1320 900 {lab=OUT}
N 1320 900 1600 900 {lab=OUT}
N 720 670 720 600 {lab=IN}
N 720 600 -200 600 {lab=IN}
N 1600 200 1600 900 {lab=OUT}
N 1600 200 1800 200 {lab=OUT}
N 420 1430 420 1480 {lab=BG}
N 420 1480 420 1530 {lab=BG}
N 420 1480 700 1490 {lab=BG}
N 700 1490 980 1480 {lab=BG}
N 980 1480 980 1400 {lab=BG}
N 420 1590 420 1700 {lab=BGI}
N 420 1700 200 1700 {lab=BGI}
N 980 1480 1300 1480 {lab=BG}
N 380 1400 380 1560 {lab=BYP}
N 1020 1370 1020 1300 {lab=IN}
N 1020 1300 -200 1300 {lab=IN}
N 1020 1430 1020 1500 {lab=OUT}
N 1020 1500 1600 1500 {lab=OUT}
