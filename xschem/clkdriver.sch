v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -120 300 0 0 {name=p1 lab=PH}
C {devices/ipin.sym} -320 -140 0 0 {name=p2 lab=NBIAS}
C {devices/ipin.sym} -320 -100 0 0 {name=p3 lab=CKX}
C {devices/opin.sym} 3260 -140 0 0 {name=p4 lab=CK}
C {devices/opin.sym} 2680 300 0 0 {name=p5 lab=BS}
C {devices/opin.sym} 3060 300 0 0 {name=p6 lab=PD}
C {devices/iopin.sym} -320 -60 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -320 -20 0 0 {name=p8 lab=VSS}
T {clkdriver: current-limited charge-pump clock driver (nfet_01v8 / pfet_01v8 only)} 0 -260 0 0 0.6 0.6 {}
T {typed out by scripts/clock/gen_sch.py} 0 -210 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -40 520 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=MP2 W=0.84 L=0.18 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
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
C {sky130_fd_pr/pfet_01v8.sym} 1280 80 0 0 {name=MP15 W=3 L=0.18 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 160 0 0 {name=MP14 W=3 L=0.18 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 440 0 0 {name=MN16 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1440 440 0 0 {name=MN17 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l9 sig_type=std_logic lab=phb}
C {devices/lab_pin.sym} 1460 300 0 1 {name=l10 sig_type=std_logic lab=dn}
C {sky130_fd_pr/pfet_01v8.sym} 1660 80 0 0 {name=MPMIR W=1 L=0.5 nf=1 mult=345 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1660 160 0 0 {name=MPSW W=10 L=0.18 nf=1 mult=6 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1660 360 0 0 {name=MNSW W=10 L=0.15 nf=1 mult=2 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1660 440 0 0 {name=MNMIR W=1 L=0.5 nf=1 mult=172 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 300 0 1 {name=l11 sig_type=std_logic lab=CK}
C {sky130_fd_pr/pfet_01v8.sym} 1900 80 0 0 {name=MP41 W=0.84 L=0.18 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 440 0 0 {name=MN40 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l12 sig_type=std_logic lab=CK}
C {sky130_fd_pr/pfet_01v8.sym} 2120 80 0 0 {name=MP43 W=2 L=0.18 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2120 440 0 0 {name=MN42 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2010 300 0 1 {name=l13 sig_type=std_logic lab=ckl}
C {sky130_fd_pr/pfet_01v8.sym} 2340 80 0 0 {name=MP45 W=7.5 L=0.18 nf=1 mult=1 ad=2.175 pd=15.58 as=2.175 ps=15.58 nrd=0.03867 nrs=0.03867 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2340 440 0 0 {name=MN44 W=3 L=0.15 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2230 300 0 1 {name=l14 sig_type=std_logic lab=bs1}
C {sky130_fd_pr/pfet_01v8.sym} 2560 80 0 0 {name=MP47 W=15 L=0.18 nf=1 mult=2 ad=4.35 pd=30.58 as=4.35 ps=30.58 nrd=0.01933 nrs=0.01933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2560 440 0 0 {name=MN46 W=6 L=0.15 nf=1 mult=2 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2450 300 0 1 {name=l15 sig_type=std_logic lab=bs2}
C {sky130_fd_pr/pfet_01v8.sym} 2780 80 0 0 {name=MP49 W=6 L=0.18 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2780 160 0 0 {name=MP48 W=6 L=0.18 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2780 440 0 0 {name=MN50 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2940 440 0 0 {name=MN51 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2760 300 0 0 {name=l16 sig_type=std_logic lab=phb}
C {devices/lab_pin.sym} -40 800 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -40 1640 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=MPPD1 W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MPPD2 W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=MPPD3 W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MNREF1 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MNREF2 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1480 0 0 {name=MNREF3 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MNREF4 W=4 L=2 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l19 sig_type=std_logic lab=pb}
C {sky130_fd_pr/pfet_01v8.sym} 400 880 0 0 {name=MPPC1 W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 960 0 0 {name=MPPC2 W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 1040 0 0 {name=MPPC3 W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 1160 0 0 {name=MND1 W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 1240 0 0 {name=MND2 W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 1320 0 0 {name=MND3 W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=MND4 W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 1480 0 0 {name=MND5 W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 1560 0 0 {name=MND6 W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1100 0 1 {name=l20 sig_type=std_logic lab=nbh}
C {sky130_fd_pr/pfet_01v8.sym} 800 880 0 0 {name=MPCAP W=5 L=5 nf=1 mult=32 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1560 0 0 {name=MNCAP W=5 L=5 nf=1 mult=24 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {CK = not PH. Pull-down: MNMIR (mirror of nbh) + series switch MNSW (gate dn = PH and CKX above mid-rail).} 0 1800 0 0 0.25 0.25 {}
T {Pull-up: MPMIR (mirror of pb) + series switch MPSW (L=0.18 against ff_hot leakage) (gate pub = NAND(phb, PH delayed), so the rise waits ~6 ns at ss_cold after PH falls).} 0 1840 0 0 0.25 0.25 {}
T {Bias: NBIAS drives only the gates of MNREF1-4 (0.5 uA), so switching never kicks NBIAS; pb = PMOS diode stack, nbh = NMOS diode stack} 0 1880 0 0 0.25 0.25 {}
T {fed by the matched copy MPPC; MNCAP / MPCAP hold nbh / pb against the switches. Mirrors stay biased; only the series switches toggle.} 0 1920 0 0 0.25 0.25 {}
T {BS = full-swing copy of CK sensed at mid-rail (4 inverters); PD = NOR(phb, BS) = PH and not BS.} 0 1960 0 0 0.25 0.25 {}
T {Logic and switch PMOS use L=0.18: off-state leakage at ff_hot about 25x lower than at L=0.15 for about 10% less drive.} 0 2000 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 20 80 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 440 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 80 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 440 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 80 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 440 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 80 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 360 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 440 0 0 {name=l29 sig_type=std_logic lab=phd2}
C {devices/lab_pin.sym} 680 440 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 80 0 0 {name=l31 sig_type=std_logic lab=phd2}
C {devices/lab_pin.sym} 840 80 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 80 0 0 {name=l33 sig_type=std_logic lab=CKX}
C {devices/lab_pin.sym} 1060 80 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 360 0 0 {name=l35 sig_type=std_logic lab=CKX}
C {devices/lab_pin.sym} 1060 360 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l37 sig_type=std_logic lab=CKX}
C {devices/lab_pin.sym} 1060 440 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 80 0 0 {name=l39 sig_type=std_logic lab=ckxl}
C {devices/lab_pin.sym} 1300 80 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 160 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 440 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 440 0 0 {name=l43 sig_type=std_logic lab=ckxl}
C {devices/lab_pin.sym} 1460 440 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1640 80 0 0 {name=l45 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1680 80 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1640 160 0 0 {name=l47 sig_type=std_logic lab=pub}
C {devices/lab_pin.sym} 1680 160 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1640 360 0 0 {name=l49 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1680 360 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1640 440 0 0 {name=l51 sig_type=std_logic lab=nbh}
C {devices/lab_pin.sym} 1680 440 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 80 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 440 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2140 80 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2140 440 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2360 80 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2360 440 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2580 80 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2580 440 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2760 80 0 0 {name=l61 sig_type=std_logic lab=BS}
C {devices/lab_pin.sym} 2800 80 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2800 160 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2800 440 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2920 440 0 0 {name=l65 sig_type=std_logic lab=BS}
C {devices/lab_pin.sym} 2960 440 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 880 0 0 {name=l67 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 880 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 960 0 0 {name=l69 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 960 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l71 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l73 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l75 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 1480 0 0 {name=l77 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 20 1480 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l79 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 880 0 0 {name=l81 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 420 880 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 960 0 0 {name=l83 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 420 960 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 1040 0 0 {name=l85 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 420 1040 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 1160 0 0 {name=l87 sig_type=std_logic lab=nbh}
C {devices/lab_pin.sym} 420 1160 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 1240 0 0 {name=l89 sig_type=std_logic lab=nbh}
C {devices/lab_pin.sym} 420 1240 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 1320 0 0 {name=l91 sig_type=std_logic lab=nbh}
C {devices/lab_pin.sym} 420 1320 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l93 sig_type=std_logic lab=nbh}
C {devices/lab_pin.sym} 420 1400 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 1480 0 0 {name=l95 sig_type=std_logic lab=nbh}
C {devices/lab_pin.sym} 420 1480 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 1560 0 0 {name=l97 sig_type=std_logic lab=nbh}
C {devices/lab_pin.sym} 420 1560 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 910 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 880 0 0 {name=l100 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 820 880 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 1530 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 1560 0 0 {name=l103 sig_type=std_logic lab=nbh}
C {devices/lab_pin.sym} 1020 1560 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 390 0 1 {name=l105 sig_type=std_logic lab=pub_n}
C {devices/lab_pin.sym} 1060 390 0 1 {name=l106 sig_type=std_logic lab=ckxs}
C {devices/lab_pin.sym} 1300 110 0 1 {name=l107 sig_type=std_logic lab=dn_p}
C {devices/lab_pin.sym} 1680 110 0 1 {name=l108 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1680 390 0 1 {name=l109 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 2800 110 0 1 {name=l110 sig_type=std_logic lab=PD_p}
C {devices/lab_pin.sym} 20 910 0 1 {name=l111 sig_type=std_logic lab=pd1}
C {devices/lab_pin.sym} 20 990 0 1 {name=l112 sig_type=std_logic lab=pd2}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l113 sig_type=std_logic lab=rs1}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l114 sig_type=std_logic lab=rs2}
C {devices/lab_pin.sym} 20 1510 0 1 {name=l115 sig_type=std_logic lab=rs3}
C {devices/lab_pin.sym} 420 910 0 1 {name=l116 sig_type=std_logic lab=pc1}
C {devices/lab_pin.sym} 420 990 0 1 {name=l117 sig_type=std_logic lab=pc2}
C {devices/lab_pin.sym} 420 1190 0 1 {name=l118 sig_type=std_logic lab=nd1}
C {devices/lab_pin.sym} 420 1270 0 1 {name=l119 sig_type=std_logic lab=nd2}
C {devices/lab_pin.sym} 420 1350 0 1 {name=l120 sig_type=std_logic lab=nd3}
C {devices/lab_pin.sym} 420 1430 0 1 {name=l121 sig_type=std_logic lab=nd4}
C {devices/lab_pin.sym} 420 1510 0 1 {name=l122 sig_type=std_logic lab=nd5}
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
N 1300 110 1300 130 {lab=dn_p}
N 1300 50 1300 0 {lab=VDD}
N 1300 470 1300 520 {lab=VSS}
N 1300 190 1300 300 {lab=dn}
N 1300 300 1300 410 {lab=dn}
N 1460 470 1460 520 {lab=VSS}
N 1460 410 1460 300 {lab=dn}
N 1300 300 1460 300 {lab=dn}
N 1260 160 1260 300 {lab=phb}
N 1260 300 1260 440 {lab=phb}
N 1680 110 1680 130 {lab=xp}
N 1680 390 1680 410 {lab=xn}
N 1680 50 1680 0 {lab=VDD}
N 1680 470 1680 520 {lab=VSS}
N 1680 190 1680 300 {lab=CK}
N 1680 300 1680 330 {lab=CK}
N 1920 50 1920 0 {lab=VDD}
N 1920 470 1920 520 {lab=VSS}
N 1920 110 1920 300 {lab=ckl}
N 1920 300 1920 410 {lab=ckl}
N 1880 80 1880 300 {lab=CK}
N 1880 300 1880 440 {lab=CK}
N 2140 50 2140 0 {lab=VDD}
N 2140 470 2140 520 {lab=VSS}
N 2140 110 2140 300 {lab=bs1}
N 2140 300 2140 410 {lab=bs1}
N 2100 80 2100 300 {lab=ckl}
N 2100 300 2100 440 {lab=ckl}
N 1920 300 2010 300 {lab=ckl}
N 2010 300 2100 300 {lab=ckl}
N 2360 50 2360 0 {lab=VDD}
N 2360 470 2360 520 {lab=VSS}
N 2360 110 2360 300 {lab=bs2}
N 2360 300 2360 410 {lab=bs2}
N 2320 80 2320 300 {lab=bs1}
N 2320 300 2320 440 {lab=bs1}
N 2140 300 2230 300 {lab=bs1}
N 2230 300 2320 300 {lab=bs1}
N 2580 50 2580 0 {lab=VDD}
N 2580 470 2580 520 {lab=VSS}
N 2580 110 2580 300 {lab=BS}
N 2580 300 2580 410 {lab=BS}
N 2540 80 2540 300 {lab=bs2}
N 2540 300 2540 440 {lab=bs2}
N 2360 300 2450 300 {lab=bs2}
N 2450 300 2540 300 {lab=bs2}
N 2800 110 2800 130 {lab=PD_p}
N 2800 50 2800 0 {lab=VDD}
N 2800 470 2800 520 {lab=VSS}
N 2800 190 2800 300 {lab=PD}
N 2800 300 2800 410 {lab=PD}
N 2960 470 2960 520 {lab=VSS}
N 2960 410 2960 300 {lab=PD}
N 2800 300 2960 300 {lab=PD}
N 2760 160 2760 300 {lab=phb}
N 2760 300 2760 440 {lab=phb}
N 2580 300 2680 300 {lab=BS}
N 2960 300 3060 300 {lab=PD}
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
N 1340 0 1500 0 {lab=VDD}
N 1500 0 1680 0 {lab=VDD}
N 1680 0 1720 0 {lab=VDD}
N 1720 0 1920 0 {lab=VDD}
N 1920 0 1960 0 {lab=VDD}
N 1960 0 2140 0 {lab=VDD}
N 2140 0 2180 0 {lab=VDD}
N 2180 0 2360 0 {lab=VDD}
N 2360 0 2400 0 {lab=VDD}
N 2400 0 2580 0 {lab=VDD}
N 2580 0 2620 0 {lab=VDD}
N 2620 0 2800 0 {lab=VDD}
N 2800 0 2840 0 {lab=VDD}
N 2840 0 3000 0 {lab=VDD}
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
N 1340 520 1460 520 {lab=VSS}
N 1460 520 1500 520 {lab=VSS}
N 1500 520 1680 520 {lab=VSS}
N 1680 520 1720 520 {lab=VSS}
N 1720 520 1920 520 {lab=VSS}
N 1920 520 1960 520 {lab=VSS}
N 1960 520 2140 520 {lab=VSS}
N 2140 520 2180 520 {lab=VSS}
N 2180 520 2360 520 {lab=VSS}
N 2360 520 2400 520 {lab=VSS}
N 2400 520 2580 520 {lab=VSS}
N 2580 520 2620 520 {lab=VSS}
N 2620 520 2800 520 {lab=VSS}
N 2800 520 2840 520 {lab=VSS}
N 2840 520 2960 520 {lab=VSS}
N 2960 520 3000 520 {lab=VSS}
N -40 800 0 800 {lab=VDD}
N 0 800 20 800 {lab=VDD}
N 20 800 60 800 {lab=VDD}
N 60 800 420 800 {lab=VDD}
N 420 800 460 800 {lab=VDD}
N 460 800 820 800 {lab=VDD}
N 820 800 860 800 {lab=VDD}
N 860 800 1060 800 {lab=VDD}
N -40 1640 0 1640 {lab=VSS}
N 0 1640 20 1640 {lab=VSS}
N 20 1640 60 1640 {lab=VSS}
N 60 1640 420 1640 {lab=VSS}
N 420 1640 460 1640 {lab=VSS}
N 460 1640 860 1640 {lab=VSS}
N 860 1640 1020 1640 {lab=VSS}
N 1020 1640 1060 1640 {lab=VSS}
