v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -120 300 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -120 1000 0 0 {name=p2 lab=EN1}
C {devices/ipin.sym} -120 1700 0 0 {name=p3 lab=EN2}
C {devices/opin.sym} 2600 -140 0 0 {name=p4 lab=PH1}
C {devices/opin.sym} 2600 -100 0 0 {name=p5 lab=PH2}
C {devices/iopin.sym} -320 -140 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -320 -100 0 0 {name=p7 lab=VSS}
T {nonoverlap: two-phase non-overlap generator (nfet_01v8 / pfet_01v8 only)} 0 -260 0 0 0.6 0.6 {}
T {typed out by scripts/clock/gen_sch.py} 0 -210 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -40 520 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=MP2 W=0.84 L=0.18 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 220 80 0 0 {name=MP6 W=1 L=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 440 0 0 {name=MN5 W=0.42 L=1 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 110 300 0 1 {name=l3 sig_type=std_logic lab=clkb}
C {sky130_fd_pr/pfet_01v8.sym} 440 80 0 0 {name=MP8 W=1 L=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 440 0 0 {name=MN7 W=0.42 L=1 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 330 300 0 1 {name=l4 sig_type=std_logic lab=cd1}
C {sky130_fd_pr/pfet_01v8.sym} 660 80 0 0 {name=MP10 W=1 L=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 440 0 0 {name=MN9 W=0.42 L=1 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 550 300 0 1 {name=l5 sig_type=std_logic lab=cd2}
C {sky130_fd_pr/pfet_01v8.sym} 880 80 0 0 {name=MP12 W=1 L=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 440 0 0 {name=MN11 W=0.42 L=1 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 300 0 1 {name=l6 sig_type=std_logic lab=cd3}
C {sky130_fd_pr/pfet_01v8.sym} 1100 80 0 0 {name=MP14 W=0.84 L=0.18 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 440 0 0 {name=MN13 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 990 300 0 1 {name=l7 sig_type=std_logic lab=clkdb}
C {sky130_fd_pr/pfet_01v8.sym} 1320 80 0 0 {name=MP4 W=0.84 L=0.18 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1320 440 0 0 {name=MN3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 300 0 1 {name=l8 sig_type=std_logic lab=clkd}
C {devices/lab_pin.sym} 1300 300 0 0 {name=l9 sig_type=std_logic lab=clkb}
C {sky130_fd_pr/pfet_01v8.sym} 1540 80 0 0 {name=MP17 W=0.84 L=0.18 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 360 0 0 {name=MN15 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 440 0 0 {name=MN16 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1700 80 0 0 {name=MP18 W=0.84 L=0.18 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 300 0 1 {name=l10 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l11 sig_type=std_logic lab=clkb}
C {sky130_fd_pr/pfet_01v8.sym} 1920 80 0 0 {name=MP21 W=0.84 L=0.18 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 360 0 0 {name=MN19 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 440 0 0 {name=MN20 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2080 80 0 0 {name=MP22 W=0.84 L=0.18 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l12 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1900 300 0 0 {name=l13 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 2100 300 0 1 {name=l14 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} -40 700 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -40 1220 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MP24 W=0.84 L=0.18 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1140 0 0 {name=MN23 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 220 780 0 0 {name=MP29 W=2 L=0.18 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 220 860 0 0 {name=MP28 W=2 L=0.18 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 220 940 0 0 {name=MP27 W=2 L=0.18 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 1140 0 0 {name=MN30 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 1140 0 0 {name=MN31 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 540 1140 0 0 {name=MN32 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l17 sig_type=std_logic lab=en1b}
C {devices/lab_pin.sym} 200 1000 0 0 {name=l18 sig_type=std_logic lab=c1}
C {sky130_fd_pr/pfet_01v8.sym} 760 780 0 0 {name=MP40 W=1 L=0.18 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 1140 0 0 {name=MN39 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 650 1000 0 1 {name=l19 sig_type=std_logic lab=ph1i}
C {sky130_fd_pr/pfet_01v8.sym} 980 780 0 0 {name=MP42 W=2.5 L=0.18 nf=1 mult=1 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 1140 0 0 {name=MN41 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 1000 0 1 {name=l20 sig_type=std_logic lab=ph1b}
C {sky130_fd_pr/pfet_01v8.sym} 1200 780 0 0 {name=MP44 W=1.2 L=2.4 nf=1 mult=1 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1140 0 0 {name=MN43 W=0.42 L=2.4 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1090 1000 0 1 {name=l21 sig_type=std_logic lab=PH1}
C {sky130_fd_pr/pfet_01v8.sym} 1420 780 0 0 {name=MP46 W=1.2 L=2.4 nf=1 mult=1 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1420 1140 0 0 {name=MN45 W=0.42 L=2.4 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1310 1000 0 1 {name=l22 sig_type=std_logic lab=fd1_1}
C {devices/lab_pin.sym} 1440 1000 0 1 {name=l23 sig_type=std_logic lab=fb1}
C {devices/lab_pin.sym} -40 1400 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -40 1920 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1480 0 0 {name=MP26 W=0.84 L=0.18 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1840 0 0 {name=MN25 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 220 1480 0 0 {name=MP35 W=2 L=0.18 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 220 1560 0 0 {name=MP34 W=2 L=0.18 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 220 1640 0 0 {name=MP33 W=2 L=0.18 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 1840 0 0 {name=MN36 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 1840 0 0 {name=MN37 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 540 1840 0 0 {name=MN38 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1700 0 1 {name=l26 sig_type=std_logic lab=en2b}
C {devices/lab_pin.sym} 200 1700 0 0 {name=l27 sig_type=std_logic lab=c2}
C {sky130_fd_pr/pfet_01v8.sym} 760 1480 0 0 {name=MP48 W=1 L=0.18 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 1840 0 0 {name=MN47 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 650 1700 0 1 {name=l28 sig_type=std_logic lab=ph2i}
C {sky130_fd_pr/pfet_01v8.sym} 980 1480 0 0 {name=MP50 W=2.5 L=0.18 nf=1 mult=1 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 1840 0 0 {name=MN49 W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 1700 0 1 {name=l29 sig_type=std_logic lab=ph2b}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1480 0 0 {name=MP52 W=1.2 L=2.4 nf=1 mult=1 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1840 0 0 {name=MN51 W=0.42 L=2.4 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1090 1700 0 1 {name=l30 sig_type=std_logic lab=PH2}
C {sky130_fd_pr/pfet_01v8.sym} 1420 1480 0 0 {name=MP54 W=1.2 L=2.4 nf=1 mult=1 ad=0.348 pd=2.98 as=0.348 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1420 1840 0 0 {name=MN53 W=0.42 L=2.4 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1310 1700 0 1 {name=l31 sig_type=std_logic lab=fd2_1}
C {devices/lab_pin.sym} 1440 1700 0 1 {name=l32 sig_type=std_logic lab=fb2}
T {PH2 = NOR3(c2, en2b, fb1) is high only while CLK and its delayed copy are high; PH1 = NOR3(c1, en1b, fb2) only while both are low.} 0 2150 0 0 0.25 0.25 {}
T {c1 = NAND(clkb, clkdb), c2 = NAND(clki, clkd): a phase starts on the delayed clock edge (4 inverters L=1, >=1.5 ns at ss_cold, so} 0 2190 0 0 0.25 0.25 {}
T {the enable flops have settled) and ends on the direct edge, so a phase never runs past its CLK half.} 0 2230 0 0 0.25 0.25 {}
T {fb1/fb2: each PH output through two L=2.4 delay inverters into the other NOR3 (dead time about 4 ns at ff_hot, 7 ns at ss_cold).} 0 2270 0 0 0.25 0.25 {}
T {Logic PMOS use L=0.18 (ff_hot off-state leakage about 25x lower than at L=0.15).} 0 2310 0 0 0.25 0.25 {}
T {CW: estimated wire loads to VSS, 0.1 fF/um over the lengths in scripts/clock/design.py.} 0 2350 0 0 0.25 0.25 {}
C {devices/parax_cap.sym} 0 2500 0 0 {name=CW1 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 200 2500 0 0 {name=CW2 gnd=VSS value=5f m=1}
C {devices/parax_cap.sym} 400 2500 0 0 {name=CW3 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 600 2500 0 0 {name=CW4 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 800 2500 0 0 {name=CW5 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 1000 2500 0 0 {name=CW6 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 1200 2500 0 0 {name=CW7 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 1400 2500 0 0 {name=CW8 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 1600 2500 0 0 {name=CW9 gnd=VSS value=5f m=1}
C {devices/parax_cap.sym} 1800 2500 0 0 {name=CW10 gnd=VSS value=5f m=1}
C {devices/parax_cap.sym} 2000 2500 0 0 {name=CW11 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 2200 2500 0 0 {name=CW12 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 2400 2500 0 0 {name=CW13 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 0 2700 0 0 {name=CW14 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 200 2700 0 0 {name=CW15 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 400 2700 0 0 {name=CW16 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 600 2700 0 0 {name=CW17 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 800 2700 0 0 {name=CW18 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 1000 2700 0 0 {name=CW19 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 1200 2700 0 0 {name=CW20 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 1400 2700 0 0 {name=CW21 gnd=VSS value=5f m=1}
C {devices/parax_cap.sym} 1600 2700 0 0 {name=CW22 gnd=VSS value=5f m=1}
C {devices/parax_cap.sym} 1800 2700 0 0 {name=CW23 gnd=VSS value=10f m=1}
C {devices/parax_cap.sym} 2000 2700 0 0 {name=CW24 gnd=VSS value=10f m=1}
C {devices/lab_pin.sym} 20 80 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 440 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 80 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 440 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 80 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 440 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 80 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 440 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 80 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 440 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 80 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 440 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 80 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1340 440 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1560 80 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1560 360 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 440 0 0 {name=l49 sig_type=std_logic lab=clkdb}
C {devices/lab_pin.sym} 1560 440 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 80 0 0 {name=l51 sig_type=std_logic lab=clkdb}
C {devices/lab_pin.sym} 1720 80 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1940 80 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1940 360 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 440 0 0 {name=l55 sig_type=std_logic lab=clkd}
C {devices/lab_pin.sym} 1940 440 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2060 80 0 0 {name=l57 sig_type=std_logic lab=clkd}
C {devices/lab_pin.sym} 2100 80 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 780 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1140 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 780 0 0 {name=l61 sig_type=std_logic lab=fb2}
C {devices/lab_pin.sym} 240 780 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 860 0 0 {name=l63 sig_type=std_logic lab=en1b}
C {devices/lab_pin.sym} 240 860 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 940 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 1140 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 1140 0 0 {name=l67 sig_type=std_logic lab=en1b}
C {devices/lab_pin.sym} 400 1140 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 1140 0 0 {name=l69 sig_type=std_logic lab=fb2}
C {devices/lab_pin.sym} 560 1140 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 780 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 1140 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 780 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 1140 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 1140 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1440 780 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 1140 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1480 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1840 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 1480 0 0 {name=l81 sig_type=std_logic lab=fb1}
C {devices/lab_pin.sym} 240 1480 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 1560 0 0 {name=l83 sig_type=std_logic lab=en2b}
C {devices/lab_pin.sym} 240 1560 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 1640 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 1840 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 1840 0 0 {name=l87 sig_type=std_logic lab=en2b}
C {devices/lab_pin.sym} 400 1840 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 1840 0 0 {name=l89 sig_type=std_logic lab=fb1}
C {devices/lab_pin.sym} 560 1840 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 1480 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 1840 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 1480 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 1840 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1480 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 1840 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1440 1480 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 1840 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 2490 0 1 {name=l99 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 200 2490 0 1 {name=l100 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 400 2490 0 1 {name=l101 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 600 2490 0 1 {name=l102 sig_type=std_logic lab=cd1}
C {devices/lab_pin.sym} 800 2490 0 1 {name=l103 sig_type=std_logic lab=cd2}
C {devices/lab_pin.sym} 1000 2490 0 1 {name=l104 sig_type=std_logic lab=cd3}
C {devices/lab_pin.sym} 1200 2490 0 1 {name=l105 sig_type=std_logic lab=clkdb}
C {devices/lab_pin.sym} 1400 2490 0 1 {name=l106 sig_type=std_logic lab=clkd}
C {devices/lab_pin.sym} 1600 2490 0 1 {name=l107 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1800 2490 0 1 {name=l108 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 2000 2490 0 1 {name=l109 sig_type=std_logic lab=EN1}
C {devices/lab_pin.sym} 2200 2490 0 1 {name=l110 sig_type=std_logic lab=EN2}
C {devices/lab_pin.sym} 2400 2490 0 1 {name=l111 sig_type=std_logic lab=en1b}
C {devices/lab_pin.sym} 0 2690 0 1 {name=l112 sig_type=std_logic lab=en2b}
C {devices/lab_pin.sym} 200 2690 0 1 {name=l113 sig_type=std_logic lab=ph1i}
C {devices/lab_pin.sym} 400 2690 0 1 {name=l114 sig_type=std_logic lab=ph1b}
C {devices/lab_pin.sym} 600 2690 0 1 {name=l115 sig_type=std_logic lab=fd1_1}
C {devices/lab_pin.sym} 800 2690 0 1 {name=l116 sig_type=std_logic lab=ph2i}
C {devices/lab_pin.sym} 1000 2690 0 1 {name=l117 sig_type=std_logic lab=ph2b}
C {devices/lab_pin.sym} 1200 2690 0 1 {name=l118 sig_type=std_logic lab=fd2_1}
C {devices/lab_pin.sym} 1400 2690 0 1 {name=l119 sig_type=std_logic lab=fb1}
C {devices/lab_pin.sym} 1600 2690 0 1 {name=l120 sig_type=std_logic lab=fb2}
C {devices/lab_pin.sym} 1800 2690 0 1 {name=l121 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 2000 2690 0 1 {name=l122 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 1560 390 0 1 {name=l123 sig_type=std_logic lab=c1_n}
C {devices/lab_pin.sym} 1940 390 0 1 {name=l124 sig_type=std_logic lab=c2_n}
C {devices/lab_pin.sym} 240 810 0 1 {name=l125 sig_type=std_logic lab=ph1i_p2}
C {devices/lab_pin.sym} 240 890 0 1 {name=l126 sig_type=std_logic lab=ph1i_p1}
C {devices/lab_pin.sym} 240 1510 0 1 {name=l127 sig_type=std_logic lab=ph2i_p2}
C {devices/lab_pin.sym} 240 1590 0 1 {name=l128 sig_type=std_logic lab=ph2i_p1}
N 20 50 20 0 {lab=VDD}
N 20 470 20 520 {lab=VSS}
N 20 110 20 300 {lab=clkb}
N 20 300 20 410 {lab=clkb}
N -20 80 -20 300 {lab=CLK}
N -20 300 -20 440 {lab=CLK}
N -120 300 -20 300 {lab=CLK}
N 240 50 240 0 {lab=VDD}
N 240 470 240 520 {lab=VSS}
N 240 110 240 300 {lab=cd1}
N 240 300 240 410 {lab=cd1}
N 200 80 200 300 {lab=clkb}
N 200 300 200 440 {lab=clkb}
N 20 300 110 300 {lab=clkb}
N 110 300 200 300 {lab=clkb}
N 460 50 460 0 {lab=VDD}
N 460 470 460 520 {lab=VSS}
N 460 110 460 300 {lab=cd2}
N 460 300 460 410 {lab=cd2}
N 420 80 420 300 {lab=cd1}
N 420 300 420 440 {lab=cd1}
N 240 300 330 300 {lab=cd1}
N 330 300 420 300 {lab=cd1}
N 680 50 680 0 {lab=VDD}
N 680 470 680 520 {lab=VSS}
N 680 110 680 300 {lab=cd3}
N 680 300 680 410 {lab=cd3}
N 640 80 640 300 {lab=cd2}
N 640 300 640 440 {lab=cd2}
N 460 300 550 300 {lab=cd2}
N 550 300 640 300 {lab=cd2}
N 900 50 900 0 {lab=VDD}
N 900 470 900 520 {lab=VSS}
N 900 110 900 300 {lab=clkdb}
N 900 300 900 410 {lab=clkdb}
N 860 80 860 300 {lab=cd3}
N 860 300 860 440 {lab=cd3}
N 680 300 770 300 {lab=cd3}
N 770 300 860 300 {lab=cd3}
N 1120 50 1120 0 {lab=VDD}
N 1120 470 1120 520 {lab=VSS}
N 1120 110 1120 300 {lab=clkd}
N 1120 300 1120 410 {lab=clkd}
N 1080 80 1080 300 {lab=clkdb}
N 1080 300 1080 440 {lab=clkdb}
N 900 300 990 300 {lab=clkdb}
N 990 300 1080 300 {lab=clkdb}
N 1340 50 1340 0 {lab=VDD}
N 1340 470 1340 520 {lab=VSS}
N 1340 110 1340 300 {lab=clki}
N 1340 300 1340 410 {lab=clki}
N 1300 80 1300 300 {lab=clkb}
N 1300 300 1300 440 {lab=clkb}
N 1560 390 1560 410 {lab=c1_n}
N 1560 50 1560 0 {lab=VDD}
N 1560 470 1560 520 {lab=VSS}
N 1560 110 1560 300 {lab=c1}
N 1560 300 1560 330 {lab=c1}
N 1720 50 1720 0 {lab=VDD}
N 1720 110 1720 300 {lab=c1}
N 1560 300 1720 300 {lab=c1}
N 1520 80 1520 300 {lab=clkb}
N 1520 300 1520 360 {lab=clkb}
N 1940 390 1940 410 {lab=c2_n}
N 1940 50 1940 0 {lab=VDD}
N 1940 470 1940 520 {lab=VSS}
N 1940 110 1940 300 {lab=c2}
N 1940 300 1940 330 {lab=c2}
N 2100 50 2100 0 {lab=VDD}
N 2100 110 2100 300 {lab=c2}
N 1940 300 2100 300 {lab=c2}
N 1900 80 1900 300 {lab=clki}
N 1900 300 1900 360 {lab=clki}
N 20 750 20 700 {lab=VDD}
N 20 1170 20 1220 {lab=VSS}
N 20 810 20 1000 {lab=en1b}
N 20 1000 20 1110 {lab=en1b}
N -20 780 -20 1000 {lab=EN1}
N -20 1000 -20 1140 {lab=EN1}
N -120 1000 -20 1000 {lab=EN1}
N 240 810 240 830 {lab=ph1i_p2}
N 240 890 240 910 {lab=ph1i_p1}
N 240 750 240 700 {lab=VDD}
N 240 1170 240 1220 {lab=VSS}
N 240 970 240 1000 {lab=ph1i}
N 240 1000 240 1110 {lab=ph1i}
N 400 1170 400 1220 {lab=VSS}
N 400 1110 400 1000 {lab=ph1i}
N 560 1170 560 1220 {lab=VSS}
N 560 1110 560 1000 {lab=ph1i}
N 240 1000 400 1000 {lab=ph1i}
N 400 1000 560 1000 {lab=ph1i}
N 200 940 200 1000 {lab=c1}
N 200 1000 200 1140 {lab=c1}
N 780 750 780 700 {lab=VDD}
N 780 1170 780 1220 {lab=VSS}
N 780 810 780 1000 {lab=ph1b}
N 780 1000 780 1110 {lab=ph1b}
N 740 780 740 1000 {lab=ph1i}
N 740 1000 740 1140 {lab=ph1i}
N 560 1000 650 1000 {lab=ph1i}
N 650 1000 740 1000 {lab=ph1i}
N 1000 750 1000 700 {lab=VDD}
N 1000 1170 1000 1220 {lab=VSS}
N 1000 810 1000 1000 {lab=PH1}
N 1000 1000 1000 1110 {lab=PH1}
N 960 780 960 1000 {lab=ph1b}
N 960 1000 960 1140 {lab=ph1b}
N 780 1000 870 1000 {lab=ph1b}
N 870 1000 960 1000 {lab=ph1b}
N 1220 750 1220 700 {lab=VDD}
N 1220 1170 1220 1220 {lab=VSS}
N 1220 810 1220 1000 {lab=fd1_1}
N 1220 1000 1220 1110 {lab=fd1_1}
N 1180 780 1180 1000 {lab=PH1}
N 1180 1000 1180 1140 {lab=PH1}
N 1000 1000 1090 1000 {lab=PH1}
N 1090 1000 1180 1000 {lab=PH1}
N 1440 750 1440 700 {lab=VDD}
N 1440 1170 1440 1220 {lab=VSS}
N 1440 810 1440 1000 {lab=fb1}
N 1440 1000 1440 1110 {lab=fb1}
N 1400 780 1400 1000 {lab=fd1_1}
N 1400 1000 1400 1140 {lab=fd1_1}
N 1220 1000 1310 1000 {lab=fd1_1}
N 1310 1000 1400 1000 {lab=fd1_1}
N 20 1450 20 1400 {lab=VDD}
N 20 1870 20 1920 {lab=VSS}
N 20 1510 20 1700 {lab=en2b}
N 20 1700 20 1810 {lab=en2b}
N -20 1480 -20 1700 {lab=EN2}
N -20 1700 -20 1840 {lab=EN2}
N -120 1700 -20 1700 {lab=EN2}
N 240 1510 240 1530 {lab=ph2i_p2}
N 240 1590 240 1610 {lab=ph2i_p1}
N 240 1450 240 1400 {lab=VDD}
N 240 1870 240 1920 {lab=VSS}
N 240 1670 240 1700 {lab=ph2i}
N 240 1700 240 1810 {lab=ph2i}
N 400 1870 400 1920 {lab=VSS}
N 400 1810 400 1700 {lab=ph2i}
N 560 1870 560 1920 {lab=VSS}
N 560 1810 560 1700 {lab=ph2i}
N 240 1700 400 1700 {lab=ph2i}
N 400 1700 560 1700 {lab=ph2i}
N 200 1640 200 1700 {lab=c2}
N 200 1700 200 1840 {lab=c2}
N 780 1450 780 1400 {lab=VDD}
N 780 1870 780 1920 {lab=VSS}
N 780 1510 780 1700 {lab=ph2b}
N 780 1700 780 1810 {lab=ph2b}
N 740 1480 740 1700 {lab=ph2i}
N 740 1700 740 1840 {lab=ph2i}
N 560 1700 650 1700 {lab=ph2i}
N 650 1700 740 1700 {lab=ph2i}
N 1000 1450 1000 1400 {lab=VDD}
N 1000 1870 1000 1920 {lab=VSS}
N 1000 1510 1000 1700 {lab=PH2}
N 1000 1700 1000 1810 {lab=PH2}
N 960 1480 960 1700 {lab=ph2b}
N 960 1700 960 1840 {lab=ph2b}
N 780 1700 870 1700 {lab=ph2b}
N 870 1700 960 1700 {lab=ph2b}
N 1220 1450 1220 1400 {lab=VDD}
N 1220 1870 1220 1920 {lab=VSS}
N 1220 1510 1220 1700 {lab=fd2_1}
N 1220 1700 1220 1810 {lab=fd2_1}
N 1180 1480 1180 1700 {lab=PH2}
N 1180 1700 1180 1840 {lab=PH2}
N 1000 1700 1090 1700 {lab=PH2}
N 1090 1700 1180 1700 {lab=PH2}
N 1440 1450 1440 1400 {lab=VDD}
N 1440 1870 1440 1920 {lab=VSS}
N 1440 1510 1440 1700 {lab=fb2}
N 1440 1700 1440 1810 {lab=fb2}
N 1400 1480 1400 1700 {lab=fd2_1}
N 1400 1700 1400 1840 {lab=fd2_1}
N 1220 1700 1310 1700 {lab=fd2_1}
N 1310 1700 1400 1700 {lab=fd2_1}
N -40 0 0 0 {lab=VDD}
N 0 0 20 0 {lab=VDD}
N 20 0 60 0 {lab=VDD}
N 60 0 240 0 {lab=VDD}
N 240 0 280 0 {lab=VDD}
N 280 0 460 0 {lab=VDD}
N 460 0 500 0 {lab=VDD}
N 500 0 680 0 {lab=VDD}
N 680 0 720 0 {lab=VDD}
N 720 0 900 0 {lab=VDD}
N 900 0 940 0 {lab=VDD}
N 940 0 1120 0 {lab=VDD}
N 1120 0 1160 0 {lab=VDD}
N 1160 0 1340 0 {lab=VDD}
N 1340 0 1380 0 {lab=VDD}
N 1380 0 1560 0 {lab=VDD}
N 1560 0 1600 0 {lab=VDD}
N 1600 0 1720 0 {lab=VDD}
N 1720 0 1760 0 {lab=VDD}
N 1760 0 1940 0 {lab=VDD}
N 1940 0 1980 0 {lab=VDD}
N 1980 0 2100 0 {lab=VDD}
N 2100 0 2140 0 {lab=VDD}
N -40 520 0 520 {lab=VSS}
N 0 520 20 520 {lab=VSS}
N 20 520 60 520 {lab=VSS}
N 60 520 240 520 {lab=VSS}
N 240 520 280 520 {lab=VSS}
N 280 520 460 520 {lab=VSS}
N 460 520 500 520 {lab=VSS}
N 500 520 680 520 {lab=VSS}
N 680 520 720 520 {lab=VSS}
N 720 520 900 520 {lab=VSS}
N 900 520 940 520 {lab=VSS}
N 940 520 1120 520 {lab=VSS}
N 1120 520 1160 520 {lab=VSS}
N 1160 520 1340 520 {lab=VSS}
N 1340 520 1380 520 {lab=VSS}
N 1380 520 1560 520 {lab=VSS}
N 1560 520 1600 520 {lab=VSS}
N 1600 520 1760 520 {lab=VSS}
N 1760 520 1940 520 {lab=VSS}
N 1940 520 1980 520 {lab=VSS}
N 1980 520 2140 520 {lab=VSS}
N -40 700 0 700 {lab=VDD}
N 0 700 20 700 {lab=VDD}
N 20 700 60 700 {lab=VDD}
N 60 700 240 700 {lab=VDD}
N 240 700 280 700 {lab=VDD}
N 280 700 440 700 {lab=VDD}
N 440 700 600 700 {lab=VDD}
N 600 700 780 700 {lab=VDD}
N 780 700 820 700 {lab=VDD}
N 820 700 1000 700 {lab=VDD}
N 1000 700 1040 700 {lab=VDD}
N 1040 700 1220 700 {lab=VDD}
N 1220 700 1260 700 {lab=VDD}
N 1260 700 1440 700 {lab=VDD}
N 1440 700 1480 700 {lab=VDD}
N -40 1220 0 1220 {lab=VSS}
N 0 1220 20 1220 {lab=VSS}
N 20 1220 60 1220 {lab=VSS}
N 60 1220 240 1220 {lab=VSS}
N 240 1220 280 1220 {lab=VSS}
N 280 1220 400 1220 {lab=VSS}
N 400 1220 440 1220 {lab=VSS}
N 440 1220 560 1220 {lab=VSS}
N 560 1220 600 1220 {lab=VSS}
N 600 1220 780 1220 {lab=VSS}
N 780 1220 820 1220 {lab=VSS}
N 820 1220 1000 1220 {lab=VSS}
N 1000 1220 1040 1220 {lab=VSS}
N 1040 1220 1220 1220 {lab=VSS}
N 1220 1220 1260 1220 {lab=VSS}
N 1260 1220 1440 1220 {lab=VSS}
N 1440 1220 1480 1220 {lab=VSS}
N -40 1400 0 1400 {lab=VDD}
N 0 1400 20 1400 {lab=VDD}
N 20 1400 60 1400 {lab=VDD}
N 60 1400 240 1400 {lab=VDD}
N 240 1400 280 1400 {lab=VDD}
N 280 1400 440 1400 {lab=VDD}
N 440 1400 600 1400 {lab=VDD}
N 600 1400 780 1400 {lab=VDD}
N 780 1400 820 1400 {lab=VDD}
N 820 1400 1000 1400 {lab=VDD}
N 1000 1400 1040 1400 {lab=VDD}
N 1040 1400 1220 1400 {lab=VDD}
N 1220 1400 1260 1400 {lab=VDD}
N 1260 1400 1440 1400 {lab=VDD}
N 1440 1400 1480 1400 {lab=VDD}
N -40 1920 0 1920 {lab=VSS}
N 0 1920 20 1920 {lab=VSS}
N 20 1920 60 1920 {lab=VSS}
N 60 1920 240 1920 {lab=VSS}
N 240 1920 280 1920 {lab=VSS}
N 280 1920 400 1920 {lab=VSS}
N 400 1920 440 1920 {lab=VSS}
N 440 1920 560 1920 {lab=VSS}
N 560 1920 600 1920 {lab=VSS}
N 600 1920 780 1920 {lab=VSS}
N 780 1920 820 1920 {lab=VSS}
N 820 1920 1000 1920 {lab=VSS}
N 1000 1920 1040 1920 {lab=VSS}
N 1040 1920 1220 1920 {lab=VSS}
N 1220 1920 1260 1920 {lab=VSS}
N 1260 1920 1440 1920 {lab=VSS}
N 1440 1920 1480 1920 {lab=VSS}
