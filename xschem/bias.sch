v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias} 0 -1000 0 0 0.6 0.6 {}
T {typed out by scripts/sense_cells.py} 0 -950 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -900 0 0 {name=p1 lab=IBIAS}
C {devices/opin.sym} -400 -870 0 0 {name=p2 lab=NBIAS}
C {devices/iopin.sym} -400 -840 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 -810 0 0 {name=p4 lab=VSS}
T {input isolation} -100 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 -600 0 0 {name=R1
W=1.41
L=20
model=res_high_po
spiceprefix=X
mult=1}
N 0 -630 0 -650 {lab=IBIAS}
C {devices/lab_pin.sym} 0 -650 0 1 {name=l1 lab=IBIAS}
N 0 -570 0 -550 {lab=NBIAS}
C {devices/lab_pin.sym} 0 -550 0 1 {name=l2 lab=NBIAS}
N -20 -600 -40 -600 {lab=VSS}
C {devices/lab_pin.sym} -40 -600 0 0 {name=l3 lab=VSS}
T {reference diode} 200 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -500 0 0 {name=M1
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 320 -530 340 -530 {lab=NBIAS}
C {devices/lab_pin.sym} 340 -530 0 1 {name=l4 lab=NBIAS}
N 280 -500 260 -500 {lab=NBIAS}
C {devices/lab_pin.sym} 260 -500 0 0 {name=l5 lab=NBIAS}
N 320 -470 340 -470 {lab=VSS}
C {devices/lab_pin.sym} 340 -470 0 1 {name=l6 lab=VSS}
N 320 -500 340 -500 {lab=VSS}
C {devices/lab_pin.sym} 340 -500 0 1 {name=l7 lab=VSS}
T {decoupling} 500 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -500 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
N 600 -530 600 -550 {lab=NBIAS}
C {devices/lab_pin.sym} 600 -550 0 1 {name=l8 lab=NBIAS}
N 600 -470 600 -450 {lab=VSS}
C {devices/lab_pin.sym} 600 -450 0 1 {name=l9 lab=VSS}
T {wire load} 750 -700 0 0 0.4 0.4 {}
C {devices/capa.sym} 800 -500 0 0 {name=C2 m=1 value=10f}
N 800 -530 800 -550 {lab=NBIAS}
C {devices/lab_pin.sym} 800 -550 0 1 {name=l10 lab=NBIAS}
N 800 -470 800 -450 {lab=VSS}
C {devices/lab_pin.sym} 800 -450 0 1 {name=l11 lab=VSS}
