v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -120 300 0 0 {name=p1 lab=PH}
C {devices/ipin.sym} -320 -140 0 0 {name=p2 lab=NBIAS}
C {devices/ipin.sym} -320 -100 0 0 {name=p3 lab=CKX}
C {devices/opin.sym} 5880 -140 0 0 {name=p4 lab=CK}
C {devices/opin.sym} 5300 300 0 0 {name=p5 lab=BS}
C {devices/opin.sym} 5680 300 0 0 {name=p6 lab=PD}
C {devices/iopin.sym} -320 -60 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -320 -20 0 0 {name=p8 lab=VSS}
T {clkdriver: current-limited charge-pump clock driver (nfet_01v8 / pfet_01v8 only)} 0 -260 0 0 0.6 0.6 {}
T {typed out by scripts/clock/gen_sch.py} 0 -210 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -40 520 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=MP2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 220 80 0 0 {name=MP4 W=1.2 L=2.6 nf=1 mult=1 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 440 0 0 {name=MN3 W=0.42 L=2.6 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 110 300 0 1 {name=l3 sig_type=std_logic lab=phb}
C {sky130_fd_pr/pfet_01v8.sym} 440 80 0 0 {name=MP6 W=1.2 L=2.6 nf=1 mult=1 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 440 0 0 {name=MN5 W=0.42 L=2.6 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 330 300 0 1 {name=l4 sig_type=std_logic lab=phd1}
C {sky130_fd_pr/pfet_01v8.sym} 660 80 0 0 {name=MP9 W=2 L=0.18 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 360 0 0 {name=MN7 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 440 0 0 {name=MN8 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 820 80 0 0 {name=MP10 W=2 L=0.18 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 300 0 1 {name=l5 sig_type=std_logic lab=phd2}
C {devices/lab_pin.sym} 640 300 0 0 {name=l6 sig_type=std_logic lab=phb}
C {devices/lab_pin.sym} 840 300 0 1 {name=l7 sig_type=std_logic lab=pub}
C {sky130_fd_pr/pfet_01v8.sym} 1040 80 0 0 {name=MPSX W=2 L=0.18 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 360 0 0 {name=MNSX1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 440 0 0 {name=MNSX2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 300 0 1 {name=l8 sig_type=std_logic lab=ckxl}
C {sky130_fd_pr/pfet_01v8.sym} 1280 80 0 0 {name=MP15 W=0.84 L=0.18 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 440 0 0 {name=MN14 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l9 sig_type=std_logic lab=ckxl}
C {sky130_fd_pr/pfet_01v8.sym} 1500 80 0 0 {name=MP17 W=1.68 L=0.18 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 160 0 0 {name=MP16 W=1.68 L=0.18 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 440 0 0 {name=MN18 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1660 440 0 0 {name=MN19 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1390 300 0 1 {name=l10 sig_type=std_logic lab=ckxh}
C {sky130_fd_pr/pfet_01v8.sym} 1880 80 0 0 {name=MP21 W=6 L=0.18 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1880 160 0 0 {name=MP20 W=6 L=0.18 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1880 440 0 0 {name=MN22 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2040 440 0 0 {name=MN23 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 300 0 1 {name=l11 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 1860 300 0 0 {name=l12 sig_type=std_logic lab=phb}
C {devices/lab_pin.sym} 2060 300 0 1 {name=l13 sig_type=std_logic lab=dn}
C {sky130_fd_pr/pfet_01v8.sym} 2260 80 0 0 {name=MPMIR W=1 L=0.5 nf=1 mult=345 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2260 160 0 0 {name=MPSW W=10 L=0.18 nf=1 mult=6 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2260 360 0 0 {name=MNSW W=10 L=0.15 nf=1 mult=2 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2260 440 0 0 {name=MNMIR W=1 L=0.5 nf=1 mult=172 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 300 0 1 {name=l14 sig_type=std_logic lab=CK}
C {sky130_fd_pr/pfet_01v8.sym} 2500 80 0 0 {name=MP47 W=0.84 L=0.18 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 440 0 0 {name=MN46 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 300 0 0 {name=l15 sig_type=std_logic lab=CK}
C {sky130_fd_pr/pfet_01v8.sym} 2720 80 0 0 {name=MP49 W=0.84 L=0.18 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2720 440 0 0 {name=MN48 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2610 300 0 1 {name=l16 sig_type=std_logic lab=ckl}
C {sky130_fd_pr/pfet_01v8.sym} 2940 80 0 0 {name=MP51 W=0.84 L=0.18 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2940 440 0 0 {name=MN50 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 300 0 1 {name=l17 sig_type=std_logic lab=ckh}
C {devices/lab_pin.sym} 2920 300 0 0 {name=l18 sig_type=std_logic lab=pub}
C {sky130_fd_pr/pfet_01v8.sym} 3160 80 0 0 {name=MP54 W=0.84 L=0.18 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3160 360 0 0 {name=MN52 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3160 440 0 0 {name=MN53 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3320 80 0 0 {name=MP55 W=0.84 L=0.18 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2960 300 0 1 {name=l19 sig_type=std_logic lab=puon}
C {devices/lab_pin.sym} 3140 300 0 0 {name=l20 sig_type=std_logic lab=ckh}
C {sky130_fd_pr/pfet_01v8.sym} 3540 80 0 0 {name=MP57 W=0.84 L=0.18 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3540 440 0 0 {name=MN56 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3340 300 0 1 {name=l21 sig_type=std_logic lab=bsset}
C {devices/lab_pin.sym} 3520 300 0 0 {name=l22 sig_type=std_logic lab=dn}
C {sky130_fd_pr/pfet_01v8.sym} 3760 80 0 0 {name=MP60 W=0.84 L=0.18 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3760 360 0 0 {name=MN58 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3760 440 0 0 {name=MN59 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3920 80 0 0 {name=MP61 W=0.84 L=0.18 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3560 300 0 1 {name=l23 sig_type=std_logic lab=bsclr}
C {devices/lab_pin.sym} 3740 300 0 0 {name=l24 sig_type=std_logic lab=bsset}
C {sky130_fd_pr/pfet_01v8.sym} 4140 80 0 0 {name=MP64 W=0.84 L=0.18 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4140 360 0 0 {name=MN62 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4140 440 0 0 {name=MN63 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4300 80 0 0 {name=MP65 W=0.84 L=0.18 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4030 300 0 1 {name=l25 sig_type=std_logic lab=bs1}
C {sky130_fd_pr/pfet_01v8.sym} 4520 80 0 0 {name=MP73 W=2 L=0.15 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4520 440 0 0 {name=MN72 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 300 0 1 {name=l26 sig_type=std_logic lab=bsq}
C {devices/lab_pin.sym} 4500 300 0 0 {name=l27 sig_type=std_logic lab=bs1}
C {sky130_fd_pr/pfet_01v8.sym} 4740 80 0 0 {name=MP75 W=3.5 L=0.18 nf=1 mult=1 ad=1.015 pd=7.58 as=1.015 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4740 440 0 0 {name=MN74 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4630 300 0 1 {name=l28 sig_type=std_logic lab=bs1b}
C {sky130_fd_pr/pfet_01v8.sym} 4960 80 0 0 {name=MP77 W=7.5 L=0.18 nf=1 mult=1 ad=2.175 pd=15.58 as=2.175 ps=15.58 nrd=0.03867 nrs=0.03867 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4960 440 0 0 {name=MN76 W=3 L=0.15 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4850 300 0 1 {name=l29 sig_type=std_logic lab=bs1d}
C {sky130_fd_pr/pfet_01v8.sym} 5180 80 0 0 {name=MP79 W=15 L=0.15 nf=1 mult=2 ad=4.35 pd=30.58 as=4.35 ps=30.58 nrd=0.01933 nrs=0.01933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5180 440 0 0 {name=MN78 W=6 L=0.15 nf=1 mult=2 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5070 300 0 1 {name=l30 sig_type=std_logic lab=bs2}
C {sky130_fd_pr/pfet_01v8.sym} 5400 80 0 0 {name=MP81 W=6 L=0.18 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5400 160 0 0 {name=MP80 W=6 L=0.18 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5400 440 0 0 {name=MN82 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5560 440 0 0 {name=MN83 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5380 300 0 0 {name=l31 sig_type=std_logic lab=phb}
C {devices/lab_pin.sym} -40 800 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -40 1640 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=MPPD1 W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MPPD2 W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=MPPD3 W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MNREF1 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MNREF2 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1480 0 0 {name=MNREF3 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MNREF4 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l34 sig_type=std_logic lab=pb}
C {sky130_fd_pr/pfet_01v8.sym} 400 880 0 0 {name=MPPC1 W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 960 0 0 {name=MPPC2 W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 1040 0 0 {name=MPPC3 W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 1160 0 0 {name=MND1 W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 1240 0 0 {name=MND2 W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 1320 0 0 {name=MND3 W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=MND4 W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 1480 0 0 {name=MND5 W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 1560 0 0 {name=MND6 W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1100 0 1 {name=l35 sig_type=std_logic lab=nbh}
C {sky130_fd_pr/pfet_01v8.sym} 800 880 0 0 {name=MPCAP W=5 L=5 nf=1 mult=32 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1560 0 0 {name=MNCAP W=5 L=5 nf=1 mult=24 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 880 0 0 {name=MPC_BS1 W=1 L=2 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1560 0 0 {name=MNC_BS1 W=1 L=2 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 880 0 0 {name=MPC_BSQ W=1 L=2 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1560 0 0 {name=MNC_BSQ W=1 L=2 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 880 0 0 {name=MPC_DNB W=1 L=2 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1560 0 0 {name=MNC_DNB W=1 L=2 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {CK = not PH. Pull-down: MNMIR (mirror of nbh) + series switch MNSW (gate dn = PH and CKX above mid-rail).} 0 1800 0 0 0.25 0.25 {}
T {Pull-up: MPMIR (mirror of pb) + series switch MPSW (L=0.18 against ff_hot leakage) (gate pub = NAND(phb, PH delayed), so the rise waits ~6 ns at ss_cold after PH falls).} 0 1840 0 0 0.25 0.25 {}
T {Bias: NBIAS drives only the gates of MNREF1-4 (0.5 uA), so switching never kicks NBIAS; pb = PMOS diode stack, nbh = NMOS diode stack} 0 1880 0 0 0.25 0.25 {}
T {fed by the matched copy MPPC; MNCAP / MPCAP hold nbh / pb against the switches. Mirrors stay biased; only the series switches toggle.} 0 1920 0 0 0.25 0.25 {}
T {BS = full-swing copy of CK sensed at mid-rail (4 inverters); PD = NOR(phb, BS) = PH and not BS.} 0 1960 0 0 0.25 0.25 {}
T {Logic and switch PMOS use L=0.18: off-state leakage at ff_hot about 25x lower than at L=0.15 for about 10% less drive.} 0 2000 0 0 0.25 0.25 {}
T {CW: estimated wire loads to VSS, 0.1 fF/um (CK strap 0.15 fF/um) over the lengths in scripts/clock/design.py.} 0 2040 0 0 0.25 0.25 {}
C {devices/parax_cap.sym} 0 2150 0 0 {name=CW1 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 200 2150 0 0 {name=CW2 gnd=VSS value=5f m=1}
C {devices/parax_cap.sym} 400 2150 0 0 {name=CW3 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 600 2150 0 0 {name=CW4 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 800 2150 0 0 {name=CW5 gnd=VSS value=5f m=1}
C {devices/parax_cap.sym} 1000 2150 0 0 {name=CW6 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 1200 2150 0 0 {name=CW7 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 1400 2150 0 0 {name=CW8 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 1600 2150 0 0 {name=CW9 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 1800 2150 0 0 {name=CW10 gnd=VSS value=5f m=1}
C {devices/parax_cap.sym} 2000 2150 0 0 {name=CW11 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 2200 2150 0 0 {name=CW12 gnd=VSS value=5f m=1}
C {devices/parax_cap.sym} 2400 2150 0 0 {name=CW13 gnd=VSS value=5f m=1}
C {devices/parax_cap.sym} 0 2350 0 0 {name=CW14 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 200 2350 0 0 {name=CW15 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 400 2350 0 0 {name=CW16 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 600 2350 0 0 {name=CW17 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 800 2350 0 0 {name=CW18 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 1000 2350 0 0 {name=CW19 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 1200 2350 0 0 {name=CW20 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 1400 2350 0 0 {name=CW21 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 1600 2350 0 0 {name=CW22 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 1800 2350 0 0 {name=CW23 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 2000 2350 0 0 {name=CW24 gnd=VSS value=15f m=1}
C {devices/parax_cap.sym} 2200 2350 0 0 {name=CW25 gnd=VSS value=10f m=1}
C {devices/parax_cap.sym} 2400 2350 0 0 {name=CW26 gnd=VSS value=10f m=1}
C {devices/lab_pin.sym} 20 80 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 440 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 80 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 440 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 80 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 440 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 80 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 360 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 440 0 0 {name=l44 sig_type=std_logic lab=phd2}
C {devices/lab_pin.sym} 680 440 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 80 0 0 {name=l46 sig_type=std_logic lab=phd2}
C {devices/lab_pin.sym} 840 80 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 80 0 0 {name=l48 sig_type=std_logic lab=CKX}
C {devices/lab_pin.sym} 1060 80 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 360 0 0 {name=l50 sig_type=std_logic lab=CKX}
C {devices/lab_pin.sym} 1060 360 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l52 sig_type=std_logic lab=CKX}
C {devices/lab_pin.sym} 1060 440 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 80 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 440 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 80 0 0 {name=l56 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1520 80 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 160 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 440 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1640 440 0 0 {name=l60 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1680 440 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1860 80 0 0 {name=l62 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 1900 80 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 160 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 440 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 440 0 0 {name=l66 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 2060 440 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2240 80 0 0 {name=l68 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2280 80 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2240 160 0 0 {name=l70 sig_type=std_logic lab=pub}
C {devices/lab_pin.sym} 2280 160 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2240 360 0 0 {name=l72 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 2280 360 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2240 440 0 0 {name=l74 sig_type=std_logic lab=nbh}
C {devices/lab_pin.sym} 2280 440 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 80 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 440 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2740 80 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2740 440 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2960 80 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2960 440 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3180 80 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3180 360 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3140 440 0 0 {name=l84 sig_type=std_logic lab=puon}
C {devices/lab_pin.sym} 3180 440 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3300 80 0 0 {name=l86 sig_type=std_logic lab=puon}
C {devices/lab_pin.sym} 3340 80 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3560 80 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3560 440 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3780 80 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3780 360 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3740 440 0 0 {name=l92 sig_type=std_logic lab=bsq}
C {devices/lab_pin.sym} 3780 440 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3900 80 0 0 {name=l94 sig_type=std_logic lab=bsq}
C {devices/lab_pin.sym} 3940 80 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4160 80 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4160 360 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4120 440 0 0 {name=l98 sig_type=std_logic lab=bsclr}
C {devices/lab_pin.sym} 4160 440 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4280 80 0 0 {name=l100 sig_type=std_logic lab=bsclr}
C {devices/lab_pin.sym} 4320 80 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4540 80 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4540 440 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4760 80 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4760 440 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4980 80 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4980 440 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5200 80 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5200 440 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5380 80 0 0 {name=l110 sig_type=std_logic lab=BS}
C {devices/lab_pin.sym} 5420 80 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5420 160 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5420 440 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5540 440 0 0 {name=l114 sig_type=std_logic lab=BS}
C {devices/lab_pin.sym} 5580 440 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 880 0 0 {name=l116 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 880 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 960 0 0 {name=l118 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 960 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l120 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l122 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l124 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 1480 0 0 {name=l126 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 20 1480 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l128 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 880 0 0 {name=l130 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 420 880 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 960 0 0 {name=l132 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 420 960 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 1040 0 0 {name=l134 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 420 1040 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 1160 0 0 {name=l136 sig_type=std_logic lab=nbh}
C {devices/lab_pin.sym} 420 1160 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 1240 0 0 {name=l138 sig_type=std_logic lab=nbh}
C {devices/lab_pin.sym} 420 1240 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 1320 0 0 {name=l140 sig_type=std_logic lab=nbh}
C {devices/lab_pin.sym} 420 1320 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l142 sig_type=std_logic lab=nbh}
C {devices/lab_pin.sym} 420 1400 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 1480 0 0 {name=l144 sig_type=std_logic lab=nbh}
C {devices/lab_pin.sym} 420 1480 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 1560 0 0 {name=l146 sig_type=std_logic lab=nbh}
C {devices/lab_pin.sym} 420 1560 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 910 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 880 0 0 {name=l149 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 820 880 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 1530 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 1560 0 0 {name=l152 sig_type=std_logic lab=nbh}
C {devices/lab_pin.sym} 1020 1560 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 910 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 880 0 0 {name=l155 sig_type=std_logic lab=bs1}
C {devices/lab_pin.sym} 1220 880 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 1560 0 0 {name=l158 sig_type=std_logic lab=bs1}
C {devices/lab_pin.sym} 1220 1560 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 910 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 880 0 0 {name=l161 sig_type=std_logic lab=bsq}
C {devices/lab_pin.sym} 1420 880 0 1 {name=l162 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 1530 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 1560 0 0 {name=l164 sig_type=std_logic lab=bsq}
C {devices/lab_pin.sym} 1420 1560 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 910 0 1 {name=l166 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 880 0 0 {name=l167 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 1620 880 0 1 {name=l168 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l169 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 1560 0 0 {name=l170 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 1620 1560 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 2140 0 1 {name=l172 sig_type=std_logic lab=PH}
C {devices/lab_pin.sym} 200 2140 0 1 {name=l173 sig_type=std_logic lab=phb}
C {devices/lab_pin.sym} 400 2140 0 1 {name=l174 sig_type=std_logic lab=phd1}
C {devices/lab_pin.sym} 600 2140 0 1 {name=l175 sig_type=std_logic lab=phd2}
C {devices/lab_pin.sym} 800 2140 0 1 {name=l176 sig_type=std_logic lab=pub}
C {devices/lab_pin.sym} 1000 2140 0 1 {name=l177 sig_type=std_logic lab=CKX}
C {devices/lab_pin.sym} 1200 2140 0 1 {name=l178 sig_type=std_logic lab=ckxl}
C {devices/lab_pin.sym} 1400 2140 0 1 {name=l179 sig_type=std_logic lab=ckxh}
C {devices/lab_pin.sym} 1600 2140 0 1 {name=l180 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 1800 2140 0 1 {name=l181 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 2000 2140 0 1 {name=l182 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 2200 2140 0 1 {name=l183 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2400 2140 0 1 {name=l184 sig_type=std_logic lab=nbh}
C {devices/lab_pin.sym} 0 2340 0 1 {name=l185 sig_type=std_logic lab=ckl}
C {devices/lab_pin.sym} 200 2340 0 1 {name=l186 sig_type=std_logic lab=ckh}
C {devices/lab_pin.sym} 400 2340 0 1 {name=l187 sig_type=std_logic lab=puon}
C {devices/lab_pin.sym} 600 2340 0 1 {name=l188 sig_type=std_logic lab=bsset}
C {devices/lab_pin.sym} 800 2340 0 1 {name=l189 sig_type=std_logic lab=bsclr}
C {devices/lab_pin.sym} 1000 2340 0 1 {name=l190 sig_type=std_logic lab=bs1}
C {devices/lab_pin.sym} 1200 2340 0 1 {name=l191 sig_type=std_logic lab=bsq}
C {devices/lab_pin.sym} 1400 2340 0 1 {name=l192 sig_type=std_logic lab=bs1b}
C {devices/lab_pin.sym} 1600 2340 0 1 {name=l193 sig_type=std_logic lab=bs1d}
C {devices/lab_pin.sym} 1800 2340 0 1 {name=l194 sig_type=std_logic lab=bs2}
C {devices/lab_pin.sym} 2000 2340 0 1 {name=l195 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 2200 2340 0 1 {name=l196 sig_type=std_logic lab=BS}
C {devices/lab_pin.sym} 2400 2340 0 1 {name=l197 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 680 390 0 1 {name=l198 sig_type=std_logic lab=pub_n}
C {devices/lab_pin.sym} 1060 390 0 1 {name=l199 sig_type=std_logic lab=ckxs}
C {devices/lab_pin.sym} 1520 110 0 1 {name=l200 sig_type=std_logic lab=dnb_p}
C {devices/lab_pin.sym} 1900 110 0 1 {name=l201 sig_type=std_logic lab=dn_p}
C {devices/lab_pin.sym} 2280 110 0 1 {name=l202 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 2280 390 0 1 {name=l203 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 3180 390 0 1 {name=l204 sig_type=std_logic lab=bsset_n}
C {devices/lab_pin.sym} 3780 390 0 1 {name=l205 sig_type=std_logic lab=bs1_n}
C {devices/lab_pin.sym} 4160 390 0 1 {name=l206 sig_type=std_logic lab=bsq_n}
C {devices/lab_pin.sym} 5420 110 0 1 {name=l207 sig_type=std_logic lab=PD_p}
C {devices/lab_pin.sym} 20 910 0 1 {name=l208 sig_type=std_logic lab=pd1}
C {devices/lab_pin.sym} 20 990 0 1 {name=l209 sig_type=std_logic lab=pd2}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l210 sig_type=std_logic lab=rs1}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l211 sig_type=std_logic lab=rs2}
C {devices/lab_pin.sym} 20 1510 0 1 {name=l212 sig_type=std_logic lab=rs3}
C {devices/lab_pin.sym} 420 910 0 1 {name=l213 sig_type=std_logic lab=pc1}
C {devices/lab_pin.sym} 420 990 0 1 {name=l214 sig_type=std_logic lab=pc2}
C {devices/lab_pin.sym} 420 1190 0 1 {name=l215 sig_type=std_logic lab=nd1}
C {devices/lab_pin.sym} 420 1270 0 1 {name=l216 sig_type=std_logic lab=nd2}
C {devices/lab_pin.sym} 420 1350 0 1 {name=l217 sig_type=std_logic lab=nd3}
C {devices/lab_pin.sym} 420 1430 0 1 {name=l218 sig_type=std_logic lab=nd4}
C {devices/lab_pin.sym} 420 1510 0 1 {name=l219 sig_type=std_logic lab=nd5}
N 20 50 20 0 {lab=VDD}
N 20 470 20 520 {lab=VSS}
N 20 110 20 300 {lab=phb}
N 20 300 20 410 {lab=phb}
N -20 80 -20 300 {lab=PH}
N -20 300 -20 440 {lab=PH}
N -120 300 -20 300 {lab=PH}
N 240 50 240 0 {lab=VDD}
N 240 470 240 520 {lab=VSS}
N 240 110 240 300 {lab=phd1}
N 240 300 240 410 {lab=phd1}
N 200 80 200 300 {lab=phb}
N 200 300 200 440 {lab=phb}
N 20 300 110 300 {lab=phb}
N 110 300 200 300 {lab=phb}
N 460 50 460 0 {lab=VDD}
N 460 470 460 520 {lab=VSS}
N 460 110 460 300 {lab=phd2}
N 460 300 460 410 {lab=phd2}
N 420 80 420 300 {lab=phd1}
N 420 300 420 440 {lab=phd1}
N 240 300 330 300 {lab=phd1}
N 330 300 420 300 {lab=phd1}
N 680 390 680 410 {lab=pub_n}
N 680 50 680 0 {lab=VDD}
N 680 470 680 520 {lab=VSS}
N 680 110 680 300 {lab=pub}
N 680 300 680 330 {lab=pub}
N 840 50 840 0 {lab=VDD}
N 840 110 840 300 {lab=pub}
N 680 300 840 300 {lab=pub}
N 640 80 640 300 {lab=phb}
N 640 300 640 360 {lab=phb}
N 1060 390 1060 410 {lab=ckxs}
N 1060 50 1060 0 {lab=VDD}
N 1060 470 1060 520 {lab=VSS}
N 1060 110 1060 300 {lab=ckxl}
N 1060 300 1060 330 {lab=ckxl}
N 1300 50 1300 0 {lab=VDD}
N 1300 470 1300 520 {lab=VSS}
N 1300 110 1300 300 {lab=ckxh}
N 1300 300 1300 410 {lab=ckxh}
N 1260 80 1260 300 {lab=ckxl}
N 1260 300 1260 440 {lab=ckxl}
N 1520 110 1520 130 {lab=dnb_p}
N 1520 50 1520 0 {lab=VDD}
N 1520 470 1520 520 {lab=VSS}
N 1520 190 1520 300 {lab=dnb}
N 1520 300 1520 410 {lab=dnb}
N 1680 470 1680 520 {lab=VSS}
N 1680 410 1680 300 {lab=dnb}
N 1520 300 1680 300 {lab=dnb}
N 1480 160 1480 300 {lab=ckxh}
N 1480 300 1480 440 {lab=ckxh}
N 1300 300 1390 300 {lab=ckxh}
N 1390 300 1480 300 {lab=ckxh}
N 1900 110 1900 130 {lab=dn_p}
N 1900 50 1900 0 {lab=VDD}
N 1900 470 1900 520 {lab=VSS}
N 1900 190 1900 300 {lab=dn}
N 1900 300 1900 410 {lab=dn}
N 2060 470 2060 520 {lab=VSS}
N 2060 410 2060 300 {lab=dn}
N 1900 300 2060 300 {lab=dn}
N 1860 160 1860 300 {lab=phb}
N 1860 300 1860 440 {lab=phb}
N 2280 110 2280 130 {lab=xp}
N 2280 390 2280 410 {lab=xn}
N 2280 50 2280 0 {lab=VDD}
N 2280 470 2280 520 {lab=VSS}
N 2280 190 2280 300 {lab=CK}
N 2280 300 2280 330 {lab=CK}
N 2520 50 2520 0 {lab=VDD}
N 2520 470 2520 520 {lab=VSS}
N 2520 110 2520 300 {lab=ckl}
N 2520 300 2520 410 {lab=ckl}
N 2480 80 2480 300 {lab=CK}
N 2480 300 2480 440 {lab=CK}
N 2740 50 2740 0 {lab=VDD}
N 2740 470 2740 520 {lab=VSS}
N 2740 110 2740 300 {lab=ckh}
N 2740 300 2740 410 {lab=ckh}
N 2700 80 2700 300 {lab=ckl}
N 2700 300 2700 440 {lab=ckl}
N 2520 300 2610 300 {lab=ckl}
N 2610 300 2700 300 {lab=ckl}
N 2960 50 2960 0 {lab=VDD}
N 2960 470 2960 520 {lab=VSS}
N 2960 110 2960 300 {lab=puon}
N 2960 300 2960 410 {lab=puon}
N 2920 80 2920 300 {lab=pub}
N 2920 300 2920 440 {lab=pub}
N 3180 390 3180 410 {lab=bsset_n}
N 3180 50 3180 0 {lab=VDD}
N 3180 470 3180 520 {lab=VSS}
N 3180 110 3180 300 {lab=bsset}
N 3180 300 3180 330 {lab=bsset}
N 3340 50 3340 0 {lab=VDD}
N 3340 110 3340 300 {lab=bsset}
N 3180 300 3340 300 {lab=bsset}
N 3140 80 3140 300 {lab=ckh}
N 3140 300 3140 360 {lab=ckh}
N 3560 50 3560 0 {lab=VDD}
N 3560 470 3560 520 {lab=VSS}
N 3560 110 3560 300 {lab=bsclr}
N 3560 300 3560 410 {lab=bsclr}
N 3520 80 3520 300 {lab=dn}
N 3520 300 3520 440 {lab=dn}
N 3780 390 3780 410 {lab=bs1_n}
N 3780 50 3780 0 {lab=VDD}
N 3780 470 3780 520 {lab=VSS}
N 3780 110 3780 300 {lab=bs1}
N 3780 300 3780 330 {lab=bs1}
N 3940 50 3940 0 {lab=VDD}
N 3940 110 3940 300 {lab=bs1}
N 3780 300 3940 300 {lab=bs1}
N 3740 80 3740 300 {lab=bsset}
N 3740 300 3740 360 {lab=bsset}
N 4160 390 4160 410 {lab=bsq_n}
N 4160 50 4160 0 {lab=VDD}
N 4160 470 4160 520 {lab=VSS}
N 4160 110 4160 300 {lab=bsq}
N 4160 300 4160 330 {lab=bsq}
N 4320 50 4320 0 {lab=VDD}
N 4320 110 4320 300 {lab=bsq}
N 4160 300 4320 300 {lab=bsq}
N 4120 80 4120 300 {lab=bs1}
N 4120 300 4120 360 {lab=bs1}
N 3940 300 4030 300 {lab=bs1}
N 4030 300 4120 300 {lab=bs1}
N 4540 50 4540 0 {lab=VDD}
N 4540 470 4540 520 {lab=VSS}
N 4540 110 4540 300 {lab=bs1b}
N 4540 300 4540 410 {lab=bs1b}
N 4500 80 4500 300 {lab=bs1}
N 4500 300 4500 440 {lab=bs1}
N 4760 50 4760 0 {lab=VDD}
N 4760 470 4760 520 {lab=VSS}
N 4760 110 4760 300 {lab=bs1d}
N 4760 300 4760 410 {lab=bs1d}
N 4720 80 4720 300 {lab=bs1b}
N 4720 300 4720 440 {lab=bs1b}
N 4540 300 4630 300 {lab=bs1b}
N 4630 300 4720 300 {lab=bs1b}
N 4980 50 4980 0 {lab=VDD}
N 4980 470 4980 520 {lab=VSS}
N 4980 110 4980 300 {lab=bs2}
N 4980 300 4980 410 {lab=bs2}
N 4940 80 4940 300 {lab=bs1d}
N 4940 300 4940 440 {lab=bs1d}
N 4760 300 4850 300 {lab=bs1d}
N 4850 300 4940 300 {lab=bs1d}
N 5200 50 5200 0 {lab=VDD}
N 5200 470 5200 520 {lab=VSS}
N 5200 110 5200 300 {lab=BS}
N 5200 300 5200 410 {lab=BS}
N 5160 80 5160 300 {lab=bs2}
N 5160 300 5160 440 {lab=bs2}
N 4980 300 5070 300 {lab=bs2}
N 5070 300 5160 300 {lab=bs2}
N 5420 110 5420 130 {lab=PD_p}
N 5420 50 5420 0 {lab=VDD}
N 5420 470 5420 520 {lab=VSS}
N 5420 190 5420 300 {lab=PD}
N 5420 300 5420 410 {lab=PD}
N 5580 470 5580 520 {lab=VSS}
N 5580 410 5580 300 {lab=PD}
N 5420 300 5580 300 {lab=PD}
N 5380 160 5380 300 {lab=phb}
N 5380 300 5380 440 {lab=phb}
N 5200 300 5300 300 {lab=BS}
N 5580 300 5680 300 {lab=PD}
N 20 910 20 930 {lab=pd1}
N 20 990 20 1010 {lab=pd2}
N 20 1350 20 1370 {lab=rs1}
N 20 1430 20 1450 {lab=rs2}
N 20 1510 20 1530 {lab=rs3}
N 20 850 20 800 {lab=VDD}
N 20 1590 20 1640 {lab=VSS}
N 20 1070 20 1100 {lab=pb}
N 20 1100 20 1290 {lab=pb}
N 420 910 420 930 {lab=pc1}
N 420 990 420 1010 {lab=pc2}
N 420 1190 420 1210 {lab=nd1}
N 420 1270 420 1290 {lab=nd2}
N 420 1350 420 1370 {lab=nd3}
N 420 1430 420 1450 {lab=nd4}
N 420 1510 420 1530 {lab=nd5}
N 420 850 420 800 {lab=VDD}
N 420 1590 420 1640 {lab=VSS}
N 420 1070 420 1100 {lab=nbh}
N 420 1100 420 1130 {lab=nbh}
N 820 850 820 800 {lab=VDD}
N 1020 1590 1020 1640 {lab=VSS}
N 1220 850 1220 800 {lab=VDD}
N 1220 1590 1220 1640 {lab=VSS}
N 1420 850 1420 800 {lab=VDD}
N 1420 1590 1420 1640 {lab=VSS}
N 1620 850 1620 800 {lab=VDD}
N 1620 1590 1620 1640 {lab=VSS}
N -40 0 0 0 {lab=VDD}
N 0 0 20 0 {lab=VDD}
N 20 0 60 0 {lab=VDD}
N 60 0 240 0 {lab=VDD}
N 240 0 280 0 {lab=VDD}
N 280 0 460 0 {lab=VDD}
N 460 0 500 0 {lab=VDD}
N 500 0 680 0 {lab=VDD}
N 680 0 720 0 {lab=VDD}
N 720 0 840 0 {lab=VDD}
N 840 0 880 0 {lab=VDD}
N 880 0 1060 0 {lab=VDD}
N 1060 0 1100 0 {lab=VDD}
N 1100 0 1300 0 {lab=VDD}
N 1300 0 1340 0 {lab=VDD}
N 1340 0 1520 0 {lab=VDD}
N 1520 0 1560 0 {lab=VDD}
N 1560 0 1720 0 {lab=VDD}
N 1720 0 1900 0 {lab=VDD}
N 1900 0 1940 0 {lab=VDD}
N 1940 0 2100 0 {lab=VDD}
N 2100 0 2280 0 {lab=VDD}
N 2280 0 2320 0 {lab=VDD}
N 2320 0 2520 0 {lab=VDD}
N 2520 0 2560 0 {lab=VDD}
N 2560 0 2740 0 {lab=VDD}
N 2740 0 2780 0 {lab=VDD}
N 2780 0 2960 0 {lab=VDD}
N 2960 0 3000 0 {lab=VDD}
N 3000 0 3180 0 {lab=VDD}
N 3180 0 3220 0 {lab=VDD}
N 3220 0 3340 0 {lab=VDD}
N 3340 0 3380 0 {lab=VDD}
N 3380 0 3560 0 {lab=VDD}
N 3560 0 3600 0 {lab=VDD}
N 3600 0 3780 0 {lab=VDD}
N 3780 0 3820 0 {lab=VDD}
N 3820 0 3940 0 {lab=VDD}
N 3940 0 3980 0 {lab=VDD}
N 3980 0 4160 0 {lab=VDD}
N 4160 0 4200 0 {lab=VDD}
N 4200 0 4320 0 {lab=VDD}
N 4320 0 4360 0 {lab=VDD}
N 4360 0 4540 0 {lab=VDD}
N 4540 0 4580 0 {lab=VDD}
N 4580 0 4760 0 {lab=VDD}
N 4760 0 4800 0 {lab=VDD}
N 4800 0 4980 0 {lab=VDD}
N 4980 0 5020 0 {lab=VDD}
N 5020 0 5200 0 {lab=VDD}
N 5200 0 5240 0 {lab=VDD}
N 5240 0 5420 0 {lab=VDD}
N 5420 0 5460 0 {lab=VDD}
N 5460 0 5620 0 {lab=VDD}
N -40 520 0 520 {lab=VSS}
N 0 520 20 520 {lab=VSS}
N 20 520 60 520 {lab=VSS}
N 60 520 240 520 {lab=VSS}
N 240 520 280 520 {lab=VSS}
N 280 520 460 520 {lab=VSS}
N 460 520 500 520 {lab=VSS}
N 500 520 680 520 {lab=VSS}
N 680 520 720 520 {lab=VSS}
N 720 520 880 520 {lab=VSS}
N 880 520 1060 520 {lab=VSS}
N 1060 520 1100 520 {lab=VSS}
N 1100 520 1300 520 {lab=VSS}
N 1300 520 1340 520 {lab=VSS}
N 1340 520 1520 520 {lab=VSS}
N 1520 520 1560 520 {lab=VSS}
N 1560 520 1680 520 {lab=VSS}
N 1680 520 1720 520 {lab=VSS}
N 1720 520 1900 520 {lab=VSS}
N 1900 520 1940 520 {lab=VSS}
N 1940 520 2060 520 {lab=VSS}
N 2060 520 2100 520 {lab=VSS}
N 2100 520 2280 520 {lab=VSS}
N 2280 520 2320 520 {lab=VSS}
N 2320 520 2520 520 {lab=VSS}
N 2520 520 2560 520 {lab=VSS}
N 2560 520 2740 520 {lab=VSS}
N 2740 520 2780 520 {lab=VSS}
N 2780 520 2960 520 {lab=VSS}
N 2960 520 3000 520 {lab=VSS}
N 3000 520 3180 520 {lab=VSS}
N 3180 520 3220 520 {lab=VSS}
N 3220 520 3380 520 {lab=VSS}
N 3380 520 3560 520 {lab=VSS}
N 3560 520 3600 520 {lab=VSS}
N 3600 520 3780 520 {lab=VSS}
N 3780 520 3820 520 {lab=VSS}
N 3820 520 3980 520 {lab=VSS}
N 3980 520 4160 520 {lab=VSS}
N 4160 520 4200 520 {lab=VSS}
N 4200 520 4360 520 {lab=VSS}
N 4360 520 4540 520 {lab=VSS}
N 4540 520 4580 520 {lab=VSS}
N 4580 520 4760 520 {lab=VSS}
N 4760 520 4800 520 {lab=VSS}
N 4800 520 4980 520 {lab=VSS}
N 4980 520 5020 520 {lab=VSS}
N 5020 520 5200 520 {lab=VSS}
N 5200 520 5240 520 {lab=VSS}
N 5240 520 5420 520 {lab=VSS}
N 5420 520 5460 520 {lab=VSS}
N 5460 520 5580 520 {lab=VSS}
N 5580 520 5620 520 {lab=VSS}
N -40 800 0 800 {lab=VDD}
N 0 800 20 800 {lab=VDD}
N 20 800 60 800 {lab=VDD}
N 60 800 420 800 {lab=VDD}
N 420 800 460 800 {lab=VDD}
N 460 800 820 800 {lab=VDD}
N 820 800 860 800 {lab=VDD}
N 860 800 1060 800 {lab=VDD}
N 1060 800 1220 800 {lab=VDD}
N 1220 800 1260 800 {lab=VDD}
N 1260 800 1420 800 {lab=VDD}
N 1420 800 1460 800 {lab=VDD}
N 1460 800 1620 800 {lab=VDD}
N 1620 800 1660 800 {lab=VDD}
N -40 1640 0 1640 {lab=VSS}
N 0 1640 20 1640 {lab=VSS}
N 20 1640 60 1640 {lab=VSS}
N 60 1640 420 1640 {lab=VSS}
N 420 1640 460 1640 {lab=VSS}
N 460 1640 860 1640 {lab=VSS}
N 860 1640 1020 1640 {lab=VSS}
N 1020 1640 1060 1640 {lab=VSS}
N 1060 1640 1220 1640 {lab=VSS}
N 1220 1640 1260 1640 {lab=VSS}
N 1260 1640 1420 1640 {lab=VSS}
N 1420 1640 1460 1640 {lab=VSS}
N 1460 1640 1620 1640 {lab=VSS}
N 1620 1640 1660 1640 {lab=VSS}
