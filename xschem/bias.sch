v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 80 0 0 {name=p1 lab=IBIAS}
C {devices/opin.sym} 800 300 0 0 {name=p2 lab=NBIAS}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 -100 0 0 {name=p4 lab=VSS}
T {Bias} 0 -260 0 0 0.6 0.6 {}
T {typed out by scripts/sense_cells.py} 0 -210 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -40 520 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {input isolation, reference diode, decoupling and wire load} 0 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 150 0 0 {name=R1 W=1.41 L=20 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 200 440 0 0 {name=M1 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 330 0 0 {name=C1[1:0] model=cap_mim_m3_1 W=22.6 L=22.6 MF=1 spiceprefix=X}
C {devices/parax_cap.sym} 600 310 0 0 {name=C2 gnd=VSS value=10f m=1}
C {devices/lab_pin.sym} -20 150 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 440 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 440 0 1 {name=l5 sig_type=std_logic lab=NBIAS}
N 0 120 0 80 {lab=IBIAS}
N 0 80 -200 80 {lab=IBIAS}
N 220 470 220 520 {lab=VSS}
N 220 410 220 300 {lab=NBIAS}
N 0 180 0 300 {lab=NBIAS}
N 0 300 220 300 {lab=NBIAS}
N 220 300 400 300 {lab=NBIAS}
N 400 300 600 300 {lab=NBIAS}
N 600 300 800 300 {lab=NBIAS}
N 180 440 180 300 {lab=NBIAS}
N 400 360 400 520 {lab=VSS}
N -40 0 0 0 {lab=VDD}
N 0 0 260 0 {lab=VDD}
N -40 520 0 520 {lab=VSS}
N 0 520 220 520 {lab=VSS}
N 220 520 260 520 {lab=VSS}
N 260 520 400 520 {lab=VSS}
