v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Level shifter} 0 -300 0 0 0.4 0.4 {}
T {typed out by scripts/pumpcore_cells.py} 0 -260 0 0 0.2 0.2 {}
C {devices/ipin.sym} 0 -200 0 0 {name=P_BS lab=BS}
C {devices/ipin.sym} 0 -160 0 0 {name=P_PD lab=PD}
C {devices/opin.sym} 0 -120 0 0 {name=P_AUX lab=AUX}
C {devices/iopin.sym} 0 -80 0 0 {name=P_VDD lab=VDD}
C {devices/iopin.sym} 0 -40 0 0 {name=P_VSS lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -200 0 0 {name=P1 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=p1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -200 0 0 {name=p2 sig_type=std_logic lab=AUX}
C {devices/lab_pin.sym} 320 -170 0 1 {name=p3 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 320 -200 0 1 {name=p4 sig_type=std_logic lab=A}
T {W=4: refills A within a half period} 360 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=P2 W=20 L=0.5 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=p5 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 280 0 0 0 {name=p6 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 320 30 0 1 {name=p7 sig_type=std_logic lab=AUX}
C {devices/lab_pin.sym} 320 0 0 1 {name=p8 sig_type=std_logic lab=A}
T {W=20: AUX at 90% of VDD in 1.6 ns after PD falls at ss_cold (4 ns allowed)} 360 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 200 0 0 {name=N1 W=6 L=0.5 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=p9 sig_type=std_logic lab=AUX}
C {devices/lab_pin.sym} 280 200 0 0 {name=p10 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 320 230 0 1 {name=p11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 200 0 1 {name=p12 sig_type=std_logic lab=VSS}
T {W=6: AUX to VSS in about 1 ns} 360 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -100 0 0 {name=CB[12:0] model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -130 0 1 {name=p13 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 700 -70 0 1 {name=p14 sig_type=std_logic lab=BS}
T {bootstrap, 2.70 pF: AUX swing about 0.95 of 2VDD against the AUX load} 740 -60 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 700 100 0 0 {name=CW1 gnd=VSS value=0.027p m=1}
C {devices/lab_pin.sym} 700 90 0 1 {name=p15 sig_type=std_logic lab=BS}
T {wire load, estimate} 720 120 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 900 100 0 0 {name=CW2 gnd=VSS value=30f m=1}
C {devices/lab_pin.sym} 900 90 0 1 {name=p16 sig_type=std_logic lab=A}
T {wire load, estimate} 920 120 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 1100 100 0 0 {name=CW3 gnd=VSS value=60f m=1}
C {devices/lab_pin.sym} 1100 90 0 1 {name=p17 sig_type=std_logic lab=AUX}
T {wire load, estimate} 1120 120 0 0 0.15 0.15 {}
T {P1 and P2 see 2VDD from gate to source, so both are 5 V devices in a well on A} 0 320 0 0 0.2 0.2 {}
