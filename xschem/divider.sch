v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -60 0 0 {name=p1 lab=TOP}
C {devices/opin.sym} 1100 1260 0 0 {name=p2 lab=TAP}
C {devices/iopin.sym} -200 -140 0 0 {name=p3 lab=VSS}
T {Output divider} 0 -260 0 0 0.6 0.6 {}
T {typed out by scripts/sense_cells.py} 0 -210 0 0 0.3 0.3 {}
T {13 equal units, 11 above TAP and 2 below} 0 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R1 W=1.41 L=666 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 120 0 0 {name=R2 W=1.41 L=666 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 240 0 0 {name=R3 W=1.41 L=666 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 360 0 0 {name=R4 W=1.41 L=666 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 480 0 0 {name=R5 W=1.41 L=666 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 600 0 0 {name=R6 W=1.41 L=666 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 720 0 0 {name=R7 W=1.41 L=666 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 840 0 0 {name=R8 W=1.41 L=666 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 960 0 0 {name=R9 W=1.41 L=666 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 1080 0 0 {name=R10 W=1.41 L=666 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 1200 0 0 {name=R11 W=1.41 L=666 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 1320 0 0 {name=R12 W=1.41 L=666 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 1440 0 0 {name=R13 W=1.41 L=666 model=res_high_po spiceprefix=X mult=1}
T {speed-up capacitors} 500 -160 0 0 0.25 0.25 {}
T {C1 is sized above 2/11 of C2 to cover the resistor substrate capacitance} 500 -120 0 0 0.2 0.2 {}
T {and the comparator input, so TAP steps by 2/13 of TOP.} 500 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1230 0 0 {name=C1[1:0] model=cap_mim_m3_1 W=23.2 L=23.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1290 0 0 {name=C2[8:0] model=cap_mim_m3_1 W=23.2 L=23.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1260 0 1 {name=l1 sig_type=std_logic lab=TOP}
T {wire loads, C4 includes the bottom plate of C1} 500 1700 0 0 0.25 0.25 {}
C {devices/parax_cap.sym} 600 1810 0 0 {name=C3 gnd=VSS value=20f m=1}
C {devices/parax_cap.sym} 800 1810 0 0 {name=C4 gnd=VSS value=20f m=1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 120 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 240 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 360 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 480 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 600 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 720 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 840 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 960 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 1080 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 1320 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 1470 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 1440 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 1320 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 1800 0 1 {name=l17 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 800 1800 0 1 {name=l18 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 200 30 0 1 {name=l19 sig_type=std_logic lab=STRING1}
C {devices/lab_pin.sym} 200 150 0 1 {name=l20 sig_type=std_logic lab=STRING2}
C {devices/lab_pin.sym} 200 270 0 1 {name=l21 sig_type=std_logic lab=STRING3}
C {devices/lab_pin.sym} 200 390 0 1 {name=l22 sig_type=std_logic lab=STRING4}
C {devices/lab_pin.sym} 200 510 0 1 {name=l23 sig_type=std_logic lab=STRING5}
C {devices/lab_pin.sym} 200 630 0 1 {name=l24 sig_type=std_logic lab=STRING6}
C {devices/lab_pin.sym} 200 750 0 1 {name=l25 sig_type=std_logic lab=STRING7}
C {devices/lab_pin.sym} 200 870 0 1 {name=l26 sig_type=std_logic lab=STRING8}
C {devices/lab_pin.sym} 200 990 0 1 {name=l27 sig_type=std_logic lab=STRING9}
C {devices/lab_pin.sym} 200 1110 0 1 {name=l28 sig_type=std_logic lab=STRING10}
C {devices/lab_pin.sym} 200 1230 0 1 {name=l29 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 200 1350 0 1 {name=l30 sig_type=std_logic lab=LOWER}
N 200 30 200 90 {lab=STRING1}
N 200 150 200 210 {lab=STRING2}
N 200 270 200 330 {lab=STRING3}
N 200 390 200 450 {lab=STRING4}
N 200 510 200 570 {lab=STRING5}
N 200 630 200 690 {lab=STRING6}
N 200 750 200 810 {lab=STRING7}
N 200 870 200 930 {lab=STRING8}
N 200 990 200 1050 {lab=STRING9}
N 200 1110 200 1170 {lab=STRING10}
N 200 1230 200 1290 {lab=TAP}
N 200 1350 200 1410 {lab=LOWER}
N 0 -60 200 -60 {lab=TOP}
N 200 -60 200 -30 {lab=TOP}
N 200 1260 600 1200 {lab=TAP}
N 600 1200 800 1260 {lab=TAP}
N 800 1260 1100 1260 {lab=TAP}
