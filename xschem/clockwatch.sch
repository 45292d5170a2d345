v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -240 -140 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -240 -100 0 0 {name=p2 lab=NBIAS}
C {devices/opin.sym} 1650 300 0 0 {name=p3 lab=RUN}
C {devices/iopin.sym} -240 -60 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -240 -20 0 0 {name=p5 lab=VSS}
T {Clock watch} 0 -260 0 0 0.6 0.6 {}
T {typed out by scripts/sense_cells.py} 0 -210 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -40 600 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {clock inverter} 0 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {timing nodes} 300 -80 0 0 0.25 0.25 {}
T {Each node is precharged in one clock half and drained by a 50 nA sink from NBIAS.} 300 700 0 0 0.2 0.2 {}
T {M3 and M6 are L = 0.5 um, so that their leakage at ff, 125 C stays far below the sink.} 300 730 0 0 0.2 0.2 {}
T {M5 and M8 hold about 70 fF, so a node reaches the NAND threshold 0.6 us to 2.3 us after the last edge.} 300 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 80 0 0 {name=M3 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=M4 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 520 0 0 {name=M5 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 80 0 0 {name=M6 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 520 0 0 {name=M7 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 860 520 0 0 {name=M8 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 300 0 1 {name=l3 sig_type=std_logic lab=WAITHIGH}
C {devices/lab_pin.sym} 720 300 0 1 {name=l4 sig_type=std_logic lab=WAITLOW}
T {NAND and output inverter} 1100 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 80 0 0 {name=M9 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 440 0 0 {name=M10 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 520 0 0 {name=M11 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1260 80 0 0 {name=M12 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 80 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 520 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {wire loads} 0 850 0 0 0.25 0.25 {}
C {devices/parax_cap.sym} 0 960 0 0 {name=C1 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 100 960 0 0 {name=C2 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 200 960 0 0 {name=C3 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 300 960 0 0 {name=C4 gnd=VSS value=2f m=1}
C {devices/parax_cap.sym} 400 960 0 0 {name=C5 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} -20 80 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 80 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 520 0 0 {name=l7 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 520 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 80 0 0 {name=l9 sig_type=std_logic lab=CLKN}
C {devices/lab_pin.sym} 320 80 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 520 0 0 {name=l11 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 320 520 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 490 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 520 0 0 {name=l14 sig_type=std_logic lab=WAITHIGH}
C {devices/lab_pin.sym} 480 520 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 80 0 0 {name=l16 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 720 80 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 520 0 0 {name=l18 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 720 520 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 490 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 840 520 0 0 {name=l21 sig_type=std_logic lab=WAITLOW}
C {devices/lab_pin.sym} 880 520 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 80 0 0 {name=l23 sig_type=std_logic lab=WAITHIGH}
C {devices/lab_pin.sym} 1120 80 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 440 0 0 {name=l25 sig_type=std_logic lab=WAITHIGH}
C {devices/lab_pin.sym} 1120 440 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 520 0 0 {name=l27 sig_type=std_logic lab=WAITLOW}
C {devices/lab_pin.sym} 1120 520 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 80 0 0 {name=l29 sig_type=std_logic lab=WAITLOW}
C {devices/lab_pin.sym} 1280 80 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 80 0 0 {name=l31 sig_type=std_logic lab=STOP}
C {devices/lab_pin.sym} 1520 80 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l33 sig_type=std_logic lab=STOP}
C {devices/lab_pin.sym} 1520 520 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 950 0 1 {name=l35 sig_type=std_logic lab=CLKN}
C {devices/lab_pin.sym} 100 950 0 1 {name=l36 sig_type=std_logic lab=WAITHIGH}
C {devices/lab_pin.sym} 200 950 0 1 {name=l37 sig_type=std_logic lab=WAITLOW}
C {devices/lab_pin.sym} 300 950 0 1 {name=l38 sig_type=std_logic lab=STOP}
C {devices/lab_pin.sym} 400 950 0 1 {name=l39 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 20 110 0 1 {name=l40 sig_type=std_logic lab=CLKN}
C {devices/lab_pin.sym} 1120 470 0 1 {name=l41 sig_type=std_logic lab=STOPX}
C {devices/lab_pin.sym} 1120 110 0 1 {name=l42 sig_type=std_logic lab=STOP}
C {devices/lab_pin.sym} 1280 110 0 1 {name=l43 sig_type=std_logic lab=STOP}
N 20 50 20 0 {lab=VDD}
N 20 550 20 600 {lab=VSS}
N 20 110 20 300 {lab=CLKN}
N 20 300 20 490 {lab=CLKN}
N 320 50 320 0 {lab=VDD}
N 320 550 320 600 {lab=VSS}
N 320 110 320 300 {lab=WAITHIGH}
N 320 300 320 490 {lab=WAITHIGH}
N 480 550 480 600 {lab=VSS}
N 720 50 720 0 {lab=VDD}
N 720 550 720 600 {lab=VSS}
N 720 110 720 300 {lab=WAITLOW}
N 720 300 720 490 {lab=WAITLOW}
N 880 550 880 600 {lab=VSS}
N 1120 470 1120 490 {lab=STOPX}
N 1120 50 1120 0 {lab=VDD}
N 1120 550 1120 600 {lab=VSS}
N 1120 110 1120 300 {lab=STOP}
N 1120 300 1120 410 {lab=STOP}
N 1280 50 1280 0 {lab=VDD}
N 1280 110 1280 300 {lab=STOP}
N 1520 50 1520 0 {lab=VDD}
N 1520 550 1520 600 {lab=VSS}
N 1520 110 1520 300 {lab=RUN}
N 1520 300 1520 490 {lab=RUN}
N 1520 300 1650 300 {lab=RUN}
N -40 0 0 0 {lab=VDD}
N 0 0 20 0 {lab=VDD}
N 20 0 60 0 {lab=VDD}
N 60 0 320 0 {lab=VDD}
N 320 0 360 0 {lab=VDD}
N 360 0 520 0 {lab=VDD}
N 520 0 720 0 {lab=VDD}
N 720 0 760 0 {lab=VDD}
N 760 0 920 0 {lab=VDD}
N 920 0 1120 0 {lab=VDD}
N 1120 0 1160 0 {lab=VDD}
N 1160 0 1280 0 {lab=VDD}
N 1280 0 1320 0 {lab=VDD}
N 1320 0 1520 0 {lab=VDD}
N 1520 0 1560 0 {lab=VDD}
N -40 600 0 600 {lab=VSS}
N 0 600 20 600 {lab=VSS}
N 20 600 60 600 {lab=VSS}
N 60 600 320 600 {lab=VSS}
N 320 600 360 600 {lab=VSS}
N 360 600 480 600 {lab=VSS}
N 480 600 520 600 {lab=VSS}
N 520 600 720 600 {lab=VSS}
N 720 600 760 600 {lab=VSS}
N 760 600 880 600 {lab=VSS}
N 880 600 920 600 {lab=VSS}
N 920 600 1120 600 {lab=VSS}
N 1120 600 1160 600 {lab=VSS}
N 1160 600 1320 600 {lab=VSS}
N 1320 600 1520 600 {lab=VSS}
N 1520 600 1560 600 {lab=VSS}
