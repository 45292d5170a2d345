v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -240 -140 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -240 -100 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -240 -60 0 0 {name=p3 lab=NBIAS}
C {devices/opin.sym} 1950 300 0 0 {name=p4 lab=OUT}
C {devices/iopin.sym} -240 -20 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -240 20 0 0 {name=p6 lab=VSS}
T {Comparator with hysteresis} 0 -260 0 0 0.6 0.6 {}
T {typed out by scripts/sense_cells.py} 0 -210 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -40 600 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {tail mirror} 0 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=M2 W=4 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M1 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 300 0 1 {name=l3 sig_type=std_logic lab=PBIAS}
T {input pair and loads} 300 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 80 0 0 {name=M3 W=46 L=2 nf=23 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 160 0 0 {name=M4 W=100 L=2 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=M6 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 520 0 0 {name=M7 W=0.65 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 520 0 0 {name=M8 W=0.65 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 80 0 0 {name=M5 W=100 L=2 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 780 520 0 0 {name=M9 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 300 0 0 {name=l4 sig_type=std_logic lab=DRAINP}
C {devices/lab_pin.sym} 800 300 0 1 {name=l5 sig_type=std_logic lab=DRAINN}
T {hysteresis current} 1000 -80 0 0 0.25 0.25 {}
T {OUT and SECOND steer about 60 nA from NBIAS into the load of the losing side,} 1000 700 0 0 0.2 0.2 {}
T {so the input must pass about 1.5 mV beyond balance to switch back.} 1000 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 440 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 520 0 0 {name=M12 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1160 520 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {second stage} 1400 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 80 0 0 {name=M13 W=0.84 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 440 0 0 {name=M15 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 520 0 0 {name=M17 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1560 80 0 0 {name=M14 W=0.84 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1560 520 0 0 {name=M16 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {output inverter} 1800 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 80 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 520 0 0 {name=M19 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {wire loads} 0 700 0 0 0.25 0.25 {}
C {devices/parax_cap.sym} 0 810 0 0 {name=C1 gnd=VSS value=5f m=1}
C {devices/parax_cap.sym} 100 810 0 0 {name=C2 gnd=VSS value=5f m=1}
C {devices/parax_cap.sym} 200 810 0 0 {name=C3 gnd=VSS value=5f m=1}
C {devices/parax_cap.sym} 300 810 0 0 {name=C4 gnd=VSS value=3f m=1}
C {devices/parax_cap.sym} 400 810 0 0 {name=C5 gnd=VSS value=3f m=1}
C {devices/parax_cap.sym} 500 810 0 0 {name=C6 gnd=VSS value=3f m=1}
C {devices/parax_cap.sym} 600 810 0 0 {name=C7 gnd=VSS value=3f m=1}
C {devices/parax_cap.sym} 700 810 0 0 {name=C8 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} -20 80 0 0 {name=l6 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 20 80 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 520 0 0 {name=l8 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 20 520 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 80 0 0 {name=l10 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 320 80 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 160 0 0 {name=l12 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 320 160 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 520 0 0 {name=l14 sig_type=std_logic lab=DRAINP}
C {devices/lab_pin.sym} 320 520 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 520 0 0 {name=l16 sig_type=std_logic lab=DRAINN}
C {devices/lab_pin.sym} 480 520 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 520 0 0 {name=l18 sig_type=std_logic lab=DRAINP}
C {devices/lab_pin.sym} 640 520 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 50 0 1 {name=l20 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 760 80 0 0 {name=l21 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 800 80 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 520 0 0 {name=l23 sig_type=std_logic lab=DRAINN}
C {devices/lab_pin.sym} 800 520 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 440 0 0 {name=l25 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1020 440 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 520 0 0 {name=l27 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1020 520 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 520 0 0 {name=l29 sig_type=std_logic lab=SECOND}
C {devices/lab_pin.sym} 1180 550 0 1 {name=l30 sig_type=std_logic lab=HYST}
C {devices/lab_pin.sym} 1180 520 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 80 0 0 {name=l32 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 1420 80 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 440 0 0 {name=l34 sig_type=std_logic lab=DRAINP}
C {devices/lab_pin.sym} 1420 440 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 520 0 0 {name=l36 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1420 520 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 80 0 0 {name=l38 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 1580 80 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1540 520 0 0 {name=l40 sig_type=std_logic lab=DRAINN}
C {devices/lab_pin.sym} 1580 550 0 1 {name=l41 sig_type=std_logic lab=TAIL2}
C {devices/lab_pin.sym} 1580 520 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 80 0 0 {name=l43 sig_type=std_logic lab=SECOND}
C {devices/lab_pin.sym} 1820 80 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l45 sig_type=std_logic lab=SECOND}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 800 0 1 {name=l47 sig_type=std_logic lab=DRAINP}
C {devices/lab_pin.sym} 100 800 0 1 {name=l48 sig_type=std_logic lab=DRAINN}
C {devices/lab_pin.sym} 200 800 0 1 {name=l49 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 300 800 0 1 {name=l50 sig_type=std_logic lab=SECOND}
C {devices/lab_pin.sym} 400 800 0 1 {name=l51 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 500 800 0 1 {name=l52 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 600 800 0 1 {name=l53 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 700 800 0 1 {name=l54 sig_type=std_logic lab=TAIL2}
C {devices/lab_pin.sym} 320 110 0 1 {name=l55 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l56 sig_type=std_logic lab=HYST}
C {devices/lab_pin.sym} 1020 410 0 1 {name=l57 sig_type=std_logic lab=DRAINP}
C {devices/lab_pin.sym} 1180 490 0 1 {name=l58 sig_type=std_logic lab=DRAINN}
C {devices/lab_pin.sym} 1420 470 0 1 {name=l59 sig_type=std_logic lab=TAIL2}
C {devices/lab_pin.sym} 1420 110 0 1 {name=l60 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 1580 110 0 1 {name=l61 sig_type=std_logic lab=SECOND}
N 20 50 20 0 {lab=VDD}
N 20 550 20 600 {lab=VSS}
N 20 110 20 300 {lab=PBIAS}
N 20 300 20 490 {lab=PBIAS}
N 320 110 320 130 {lab=TAIL}
N 320 50 320 0 {lab=VDD}
N 320 550 320 600 {lab=VSS}
N 320 190 320 300 {lab=DRAINP}
N 320 300 320 490 {lab=DRAINP}
N 480 550 480 600 {lab=VSS}
N 480 490 480 300 {lab=DRAINP}
N 640 550 640 600 {lab=VSS}
N 640 490 640 300 {lab=DRAINN}
N 800 550 800 600 {lab=VSS}
N 800 110 800 300 {lab=DRAINN}
N 800 300 800 490 {lab=DRAINN}
N 320 300 480 300 {lab=DRAINP}
N 640 300 800 300 {lab=DRAINN}
N 1020 470 1020 490 {lab=HYST}
N 1020 550 1020 600 {lab=VSS}
N 1020 410 1020 300 {lab=DRAINP}
N 1180 490 1180 300 {lab=DRAINN}
N 1420 470 1420 490 {lab=TAIL2}
N 1420 50 1420 0 {lab=VDD}
N 1420 550 1420 600 {lab=VSS}
N 1420 110 1420 300 {lab=MIRROR}
N 1420 300 1420 410 {lab=MIRROR}
N 1580 50 1580 0 {lab=VDD}
N 1580 110 1580 300 {lab=SECOND}
N 1580 300 1580 490 {lab=SECOND}
N 1820 50 1820 0 {lab=VDD}
N 1820 550 1820 600 {lab=VSS}
N 1820 110 1820 300 {lab=OUT}
N 1820 300 1820 490 {lab=OUT}
N 1820 300 1950 300 {lab=OUT}
N -40 0 0 0 {lab=VDD}
N 0 0 20 0 {lab=VDD}
N 20 0 60 0 {lab=VDD}
N 60 0 320 0 {lab=VDD}
N 320 0 360 0 {lab=VDD}
N 360 0 520 0 {lab=VDD}
N 520 0 680 0 {lab=VDD}
N 680 0 840 0 {lab=VDD}
N 840 0 1060 0 {lab=VDD}
N 1060 0 1220 0 {lab=VDD}
N 1220 0 1420 0 {lab=VDD}
N 1420 0 1460 0 {lab=VDD}
N 1460 0 1580 0 {lab=VDD}
N 1580 0 1620 0 {lab=VDD}
N 1620 0 1820 0 {lab=VDD}
N 1820 0 1860 0 {lab=VDD}
N -40 600 0 600 {lab=VSS}
N 0 600 20 600 {lab=VSS}
N 20 600 60 600 {lab=VSS}
N 60 600 320 600 {lab=VSS}
N 320 600 360 600 {lab=VSS}
N 360 600 480 600 {lab=VSS}
N 480 600 520 600 {lab=VSS}
N 520 600 640 600 {lab=VSS}
N 640 600 680 600 {lab=VSS}
N 680 600 800 600 {lab=VSS}
N 800 600 840 600 {lab=VSS}
N 840 600 1020 600 {lab=VSS}
N 1020 600 1060 600 {lab=VSS}
N 1060 600 1220 600 {lab=VSS}
N 1220 600 1420 600 {lab=VSS}
N 1420 600 1460 600 {lab=VSS}
N 1460 600 1620 600 {lab=VSS}
N 1620 600 1820 600 {lab=VSS}
N 1820 600 1860 600 {lab=VSS}
