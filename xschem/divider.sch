v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output divider} 0 -1000 0 0 0.6 0.6 {}
T {typed out by scripts/sense_cells.py} 0 -950 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -900 0 0 {name=p1 lab=TOP}
C {devices/opin.sym} -400 -870 0 0 {name=p2 lab=TAP}
C {devices/iopin.sym} -400 -840 0 0 {name=p3 lab=VSS}
T {13 equal units, 11 above TAP and 2 below} 0 -940 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 -800 0 0 {name=R1
W=1.41
L=666
model=res_high_po
spiceprefix=X
mult=1}
N 0 -830 0 -850 {lab=TOP}
C {devices/lab_pin.sym} 0 -850 0 1 {name=l1 lab=TOP}
N 0 -770 0 -750 {lab=STRING1}
C {devices/lab_pin.sym} 0 -750 0 1 {name=l2 lab=STRING1}
N -20 -800 -40 -800 {lab=VSS}
C {devices/lab_pin.sym} -40 -800 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -680 0 0 {name=R2
W=1.41
L=666
model=res_high_po
spiceprefix=X
mult=1}
N 0 -710 0 -730 {lab=STRING1}
C {devices/lab_pin.sym} 0 -730 0 1 {name=l4 lab=STRING1}
N 0 -650 0 -630 {lab=STRING2}
C {devices/lab_pin.sym} 0 -630 0 1 {name=l5 lab=STRING2}
N -20 -680 -40 -680 {lab=VSS}
C {devices/lab_pin.sym} -40 -680 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -560 0 0 {name=R3
W=1.41
L=666
model=res_high_po
spiceprefix=X
mult=1}
N 0 -590 0 -610 {lab=STRING2}
C {devices/lab_pin.sym} 0 -610 0 1 {name=l7 lab=STRING2}
N 0 -530 0 -510 {lab=STRING3}
C {devices/lab_pin.sym} 0 -510 0 1 {name=l8 lab=STRING3}
N -20 -560 -40 -560 {lab=VSS}
C {devices/lab_pin.sym} -40 -560 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -440 0 0 {name=R4
W=1.41
L=666
model=res_high_po
spiceprefix=X
mult=1}
N 0 -470 0 -490 {lab=STRING3}
C {devices/lab_pin.sym} 0 -490 0 1 {name=l10 lab=STRING3}
N 0 -410 0 -390 {lab=STRING4}
C {devices/lab_pin.sym} 0 -390 0 1 {name=l11 lab=STRING4}
N -20 -440 -40 -440 {lab=VSS}
C {devices/lab_pin.sym} -40 -440 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -320 0 0 {name=R5
W=1.41
L=666
model=res_high_po
spiceprefix=X
mult=1}
N 0 -350 0 -370 {lab=STRING4}
C {devices/lab_pin.sym} 0 -370 0 1 {name=l13 lab=STRING4}
N 0 -290 0 -270 {lab=STRING5}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l14 lab=STRING5}
N -20 -320 -40 -320 {lab=VSS}
C {devices/lab_pin.sym} -40 -320 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=R6
W=1.41
L=666
model=res_high_po
spiceprefix=X
mult=1}
N 0 -230 0 -250 {lab=STRING5}
C {devices/lab_pin.sym} 0 -250 0 1 {name=l16 lab=STRING5}
N 0 -170 0 -150 {lab=STRING6}
C {devices/lab_pin.sym} 0 -150 0 1 {name=l17 lab=STRING6}
N -20 -200 -40 -200 {lab=VSS}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -80 0 0 {name=R7
W=1.41
L=666
model=res_high_po
spiceprefix=X
mult=1}
N 0 -110 0 -130 {lab=STRING6}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l19 lab=STRING6}
N 0 -50 0 -30 {lab=STRING7}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l20 lab=STRING7}
N -20 -80 -40 -80 {lab=VSS}
C {devices/lab_pin.sym} -40 -80 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 40 0 0 {name=R8
W=1.41
L=666
model=res_high_po
spiceprefix=X
mult=1}
N 0 10 0 -10 {lab=STRING7}
C {devices/lab_pin.sym} 0 -10 0 1 {name=l22 lab=STRING7}
N 0 70 0 90 {lab=STRING8}
C {devices/lab_pin.sym} 0 90 0 1 {name=l23 lab=STRING8}
N -20 40 -40 40 {lab=VSS}
C {devices/lab_pin.sym} -40 40 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 160 0 0 {name=R9
W=1.41
L=666
model=res_high_po
spiceprefix=X
mult=1}
N 0 130 0 110 {lab=STRING8}
C {devices/lab_pin.sym} 0 110 0 1 {name=l25 lab=STRING8}
N 0 190 0 210 {lab=STRING9}
C {devices/lab_pin.sym} 0 210 0 1 {name=l26 lab=STRING9}
N -20 160 -40 160 {lab=VSS}
C {devices/lab_pin.sym} -40 160 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 280 0 0 {name=R10
W=1.41
L=666
model=res_high_po
spiceprefix=X
mult=1}
N 0 250 0 230 {lab=STRING9}
C {devices/lab_pin.sym} 0 230 0 1 {name=l28 lab=STRING9}
N 0 310 0 330 {lab=STRING10}
C {devices/lab_pin.sym} 0 330 0 1 {name=l29 lab=STRING10}
N -20 280 -40 280 {lab=VSS}
C {devices/lab_pin.sym} -40 280 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R11
W=1.41
L=666
model=res_high_po
spiceprefix=X
mult=1}
N 0 370 0 350 {lab=STRING10}
C {devices/lab_pin.sym} 0 350 0 1 {name=l31 lab=STRING10}
N 0 430 0 450 {lab=TAP}
C {devices/lab_pin.sym} 0 450 0 1 {name=l32 lab=TAP}
N -20 400 -40 400 {lab=VSS}
C {devices/lab_pin.sym} -40 400 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 520 0 0 {name=R12
W=1.41
L=666
model=res_high_po
spiceprefix=X
mult=1}
N 0 490 0 470 {lab=TAP}
C {devices/lab_pin.sym} 0 470 0 1 {name=l34 lab=TAP}
N 0 550 0 570 {lab=LOWER}
C {devices/lab_pin.sym} 0 570 0 1 {name=l35 lab=LOWER}
N -20 520 -40 520 {lab=VSS}
C {devices/lab_pin.sym} -40 520 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 640 0 0 {name=R13
W=1.41
L=666
model=res_high_po
spiceprefix=X
mult=1}
N 0 610 0 590 {lab=LOWER}
C {devices/lab_pin.sym} 0 590 0 1 {name=l37 lab=LOWER}
N 0 670 0 690 {lab=VSS}
C {devices/lab_pin.sym} 0 690 0 1 {name=l38 lab=VSS}
N -20 640 -40 640 {lab=VSS}
C {devices/lab_pin.sym} -40 640 0 0 {name=l39 lab=VSS}
T {speed-up capacitors} 300 -940 0 0 0.4 0.4 {}
T {C1 is sized above 2/11 of C2 to cover the resistor substrate capacitance} 300 -910 0 0 0.3 0.3 {}
T {and the comparator input, so TAP steps by 2/13 of TOP.} 300 -885 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -700 0 0 {name=C1 model=cap_mim_m3_1 W=32.7 L=32.7 MF=1 spiceprefix=X}
N 400 -730 400 -750 {lab=TAP}
C {devices/lab_pin.sym} 400 -750 0 1 {name=l40 lab=TAP}
N 400 -670 400 -650 {lab=TOP}
C {devices/lab_pin.sym} 400 -650 0 1 {name=l41 lab=TOP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -500 0 0 {name=C2 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
N 400 -530 400 -550 {lab=TAP}
C {devices/lab_pin.sym} 400 -550 0 1 {name=l42 lab=TAP}
N 400 -470 400 -450 {lab=VSS}
C {devices/lab_pin.sym} 400 -450 0 1 {name=l43 lab=VSS}
T {wire loads, C4 includes the bottom plate of C1} 300 -300 0 0 0.4 0.4 {}
C {devices/capa.sym} 400 -200 0 0 {name=C3 m=1 value=20f}
N 400 -230 400 -250 {lab=TAP}
C {devices/lab_pin.sym} 400 -250 0 1 {name=l44 lab=TAP}
N 400 -170 400 -150 {lab=VSS}
C {devices/lab_pin.sym} 400 -150 0 1 {name=l45 lab=VSS}
C {devices/capa.sym} 500 -200 0 0 {name=C4 m=1 value=20f}
N 500 -230 500 -250 {lab=TOP}
C {devices/lab_pin.sym} 500 -250 0 1 {name=l46 lab=TOP}
N 500 -170 500 -150 {lab=VSS}
C {devices/lab_pin.sym} 500 -150 0 1 {name=l47 lab=VSS}
