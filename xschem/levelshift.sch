v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 240 0 0 {name=p1 lab=BS}
C {devices/ipin.sym} 200 320 0 0 {name=p2 lab=PD}
C {devices/opin.sym} 800 320 0 0 {name=p3 lab=AUX}
C {devices/iopin.sym} -200 -140 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -200 -100 0 0 {name=p5 lab=VSS}
T {Level shifter} 0 -260 0 0 0.6 0.6 {}
T {typed out by scripts/pumpcore_cells.py} 0 -210 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 80 0 0 {name=P1 W=4 L=0.5 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {W=4: refills A within a half period} 460 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 240 0 0 {name=P2 W=20 L=0.5 nf=4 mult=1 ad=2.9 pd=21.16 as=4.35 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {W=20: AUX at 90% of VDD in 1.6 ns after PD falls at ss_cold (4 ns allowed)} 460 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 400 0 0 {name=N1 W=6 L=0.5 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {W=6: AUX to VSS in about 1 ns} 460 420 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 0 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 480 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 190 0 0 {name=CB[12:0] model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {bootstrap, 2.70 pF: AUX swing about 0.95 of 2VDD against the AUX load} 0 560 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 80 0 0 {name=l3 sig_type=std_logic lab=AUX}
T {P1 and P2 see 2VDD from gate to source, so both are 5 V devices in a well on A} 0 600 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 420 80 0 1 {name=l4 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 420 240 0 1 {name=l5 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 420 400 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 110 0 1 {name=l7 sig_type=std_logic lab=A}
N 420 50 420 0 {lab=VDD}
N 420 110 420 160 {lab=A}
N 420 160 420 210 {lab=A}
N 420 270 420 320 {lab=AUX}
N 420 320 420 370 {lab=AUX}
N 420 430 420 480 {lab=VSS}
N 380 240 380 320 {lab=PD}
N 380 320 380 400 {lab=PD}
N 380 320 200 320 {lab=PD}
N 160 160 420 160 {lab=A}
N 160 220 160 240 {lab=BS}
N 160 240 0 240 {lab=BS}
N 420 320 800 320 {lab=AUX}
N 380 0 420 0 {lab=VDD}
N 420 0 500 0 {lab=VDD}
N 380 480 420 480 {lab=VSS}
N 420 480 500 480 {lab=VSS}
