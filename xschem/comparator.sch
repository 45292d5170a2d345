v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator with hysteresis} 0 -1000 0 0 0.6 0.6 {}
T {typed out by scripts/sense_cells.py} 0 -950 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -900 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -870 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -400 -840 0 0 {name=p3 lab=NBIAS}
C {devices/opin.sym} -400 -810 0 0 {name=p4 lab=OUT}
C {devices/iopin.sym} -400 -780 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -750 0 0 {name=p6 lab=VSS}
T {tail mirror} 0 -900 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=M1
L=2
W=1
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
N 20 -630 40 -630 {lab=PBIAS}
C {devices/lab_pin.sym} 40 -630 0 1 {name=l1 lab=PBIAS}
N -20 -600 -40 -600 {lab=NBIAS}
C {devices/lab_pin.sym} -40 -600 0 0 {name=l2 lab=NBIAS}
N 20 -570 40 -570 {lab=VSS}
C {devices/lab_pin.sym} 40 -570 0 1 {name=l3 lab=VSS}
N 20 -600 40 -600 {lab=VSS}
C {devices/lab_pin.sym} 40 -600 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 0 {name=M2
L=2
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 20 -830 40 -830 {lab=VDD}
C {devices/lab_pin.sym} 40 -830 0 1 {name=l5 lab=VDD}
N -20 -800 -40 -800 {lab=PBIAS}
C {devices/lab_pin.sym} -40 -800 0 0 {name=l6 lab=PBIAS}
N 20 -770 40 -770 {lab=PBIAS}
C {devices/lab_pin.sym} 40 -770 0 1 {name=l7 lab=PBIAS}
N 20 -800 40 -800 {lab=VDD}
C {devices/lab_pin.sym} 40 -800 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -800 0 0 {name=M3
L=2
W=46
nf=23
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 220 -830 240 -830 {lab=VDD}
C {devices/lab_pin.sym} 240 -830 0 1 {name=l9 lab=VDD}
N 180 -800 160 -800 {lab=PBIAS}
C {devices/lab_pin.sym} 160 -800 0 0 {name=l10 lab=PBIAS}
N 220 -770 240 -770 {lab=TAIL}
C {devices/lab_pin.sym} 240 -770 0 1 {name=l11 lab=TAIL}
N 220 -800 240 -800 {lab=VDD}
C {devices/lab_pin.sym} 240 -800 0 1 {name=l12 lab=VDD}
T {input pair} 400 -900 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -650 0 0 {name=M4
L=2
W=100
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 420 -680 440 -680 {lab=TAIL}
C {devices/lab_pin.sym} 440 -680 0 1 {name=l13 lab=TAIL}
N 380 -650 360 -650 {lab=INP}
C {devices/lab_pin.sym} 360 -650 0 0 {name=l14 lab=INP}
N 420 -620 440 -620 {lab=DRAINP}
C {devices/lab_pin.sym} 440 -620 0 1 {name=l15 lab=DRAINP}
N 420 -650 440 -650 {lab=VDD}
C {devices/lab_pin.sym} 440 -650 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -650 0 0 {name=M5
L=2
W=100
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 620 -680 640 -680 {lab=TAIL}
C {devices/lab_pin.sym} 640 -680 0 1 {name=l17 lab=TAIL}
N 580 -650 560 -650 {lab=INN}
C {devices/lab_pin.sym} 560 -650 0 0 {name=l18 lab=INN}
N 620 -620 640 -620 {lab=DRAINN}
C {devices/lab_pin.sym} 640 -620 0 1 {name=l19 lab=DRAINN}
N 620 -650 640 -650 {lab=VDD}
C {devices/lab_pin.sym} 640 -650 0 1 {name=l20 lab=VDD}
T {diode and cross-coupled loads} 400 -450 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -350 0 0 {name=M6
L=4
W=1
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
N 420 -380 440 -380 {lab=DRAINP}
C {devices/lab_pin.sym} 440 -380 0 1 {name=l21 lab=DRAINP}
N 380 -350 360 -350 {lab=DRAINP}
C {devices/lab_pin.sym} 360 -350 0 0 {name=l22 lab=DRAINP}
N 420 -320 440 -320 {lab=VSS}
C {devices/lab_pin.sym} 440 -320 0 1 {name=l23 lab=VSS}
N 420 -350 440 -350 {lab=VSS}
C {devices/lab_pin.sym} 440 -350 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -350 0 0 {name=M7
L=4
W=0.65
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
N 620 -380 640 -380 {lab=DRAINP}
C {devices/lab_pin.sym} 640 -380 0 1 {name=l25 lab=DRAINP}
N 580 -350 560 -350 {lab=DRAINN}
C {devices/lab_pin.sym} 560 -350 0 0 {name=l26 lab=DRAINN}
N 620 -320 640 -320 {lab=VSS}
C {devices/lab_pin.sym} 640 -320 0 1 {name=l27 lab=VSS}
N 620 -350 640 -350 {lab=VSS}
C {devices/lab_pin.sym} 640 -350 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -350 0 0 {name=M8
L=4
W=0.65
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
N 820 -380 840 -380 {lab=DRAINN}
C {devices/lab_pin.sym} 840 -380 0 1 {name=l29 lab=DRAINN}
N 780 -350 760 -350 {lab=DRAINP}
C {devices/lab_pin.sym} 760 -350 0 0 {name=l30 lab=DRAINP}
N 820 -320 840 -320 {lab=VSS}
C {devices/lab_pin.sym} 840 -320 0 1 {name=l31 lab=VSS}
N 820 -350 840 -350 {lab=VSS}
C {devices/lab_pin.sym} 840 -350 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -350 0 0 {name=M9
L=4
W=1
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
N 1020 -380 1040 -380 {lab=DRAINN}
C {devices/lab_pin.sym} 1040 -380 0 1 {name=l33 lab=DRAINN}
N 980 -350 960 -350 {lab=DRAINN}
C {devices/lab_pin.sym} 960 -350 0 0 {name=l34 lab=DRAINN}
N 1020 -320 1040 -320 {lab=VSS}
C {devices/lab_pin.sym} 1040 -320 0 1 {name=l35 lab=VSS}
N 1020 -350 1040 -350 {lab=VSS}
C {devices/lab_pin.sym} 1040 -350 0 1 {name=l36 lab=VSS}
T {hysteresis current} 400 -200 0 0 0.4 0.4 {}
T {OUT and SECOND steer about 60 nA from NBIAS into the load of the losing side,} 400 -170 0 0 0.3 0.3 {}
T {so the input must pass about 1.5 mV beyond balance to switch back.} 400 -145 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -50 0 0 {name=M10
L=0.15
W=0.42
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
N 420 -80 440 -80 {lab=DRAINP}
C {devices/lab_pin.sym} 440 -80 0 1 {name=l37 lab=DRAINP}
N 380 -50 360 -50 {lab=OUT}
C {devices/lab_pin.sym} 360 -50 0 0 {name=l38 lab=OUT}
N 420 -20 440 -20 {lab=HYST}
C {devices/lab_pin.sym} 440 -20 0 1 {name=l39 lab=HYST}
N 420 -50 440 -50 {lab=VSS}
C {devices/lab_pin.sym} 440 -50 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -50 0 0 {name=M11
L=0.15
W=0.42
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
N 620 -80 640 -80 {lab=DRAINN}
C {devices/lab_pin.sym} 640 -80 0 1 {name=l41 lab=DRAINN}
N 580 -50 560 -50 {lab=SECOND}
C {devices/lab_pin.sym} 560 -50 0 0 {name=l42 lab=SECOND}
N 620 -20 640 -20 {lab=HYST}
C {devices/lab_pin.sym} 640 -20 0 1 {name=l43 lab=HYST}
N 620 -50 640 -50 {lab=VSS}
C {devices/lab_pin.sym} 640 -50 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=M12
L=8
W=0.42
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
N 520 70 540 70 {lab=HYST}
C {devices/lab_pin.sym} 540 70 0 1 {name=l45 lab=HYST}
N 480 100 460 100 {lab=NBIAS}
C {devices/lab_pin.sym} 460 100 0 0 {name=l46 lab=NBIAS}
N 520 130 540 130 {lab=VSS}
C {devices/lab_pin.sym} 540 130 0 1 {name=l47 lab=VSS}
N 520 100 540 100 {lab=VSS}
C {devices/lab_pin.sym} 540 100 0 1 {name=l48 lab=VSS}
T {second stage} 1300 -900 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -800 0 0 {name=M13
L=1
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1320 -830 1340 -830 {lab=VDD}
C {devices/lab_pin.sym} 1340 -830 0 1 {name=l49 lab=VDD}
N 1280 -800 1260 -800 {lab=MIRROR}
C {devices/lab_pin.sym} 1260 -800 0 0 {name=l50 lab=MIRROR}
N 1320 -770 1340 -770 {lab=MIRROR}
C {devices/lab_pin.sym} 1340 -770 0 1 {name=l51 lab=MIRROR}
N 1320 -800 1340 -800 {lab=VDD}
C {devices/lab_pin.sym} 1340 -800 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -800 0 0 {name=M14
L=1
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1520 -830 1540 -830 {lab=VDD}
C {devices/lab_pin.sym} 1540 -830 0 1 {name=l53 lab=VDD}
N 1480 -800 1460 -800 {lab=MIRROR}
C {devices/lab_pin.sym} 1460 -800 0 0 {name=l54 lab=MIRROR}
N 1520 -770 1540 -770 {lab=SECOND}
C {devices/lab_pin.sym} 1540 -770 0 1 {name=l55 lab=SECOND}
N 1520 -800 1540 -800 {lab=VDD}
C {devices/lab_pin.sym} 1540 -800 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -600 0 0 {name=M15
L=1
W=1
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
N 1320 -630 1340 -630 {lab=MIRROR}
C {devices/lab_pin.sym} 1340 -630 0 1 {name=l57 lab=MIRROR}
N 1280 -600 1260 -600 {lab=DRAINP}
C {devices/lab_pin.sym} 1260 -600 0 0 {name=l58 lab=DRAINP}
N 1320 -570 1340 -570 {lab=TAIL2}
C {devices/lab_pin.sym} 1340 -570 0 1 {name=l59 lab=TAIL2}
N 1320 -600 1340 -600 {lab=VSS}
C {devices/lab_pin.sym} 1340 -600 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -600 0 0 {name=M16
L=1
W=1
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
N 1520 -630 1540 -630 {lab=SECOND}
C {devices/lab_pin.sym} 1540 -630 0 1 {name=l61 lab=SECOND}
N 1480 -600 1460 -600 {lab=DRAINN}
C {devices/lab_pin.sym} 1460 -600 0 0 {name=l62 lab=DRAINN}
N 1520 -570 1540 -570 {lab=TAIL2}
C {devices/lab_pin.sym} 1540 -570 0 1 {name=l63 lab=TAIL2}
N 1520 -600 1540 -600 {lab=VSS}
C {devices/lab_pin.sym} 1540 -600 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -450 0 0 {name=M17
L=2
W=2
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
N 1420 -480 1440 -480 {lab=TAIL2}
C {devices/lab_pin.sym} 1440 -480 0 1 {name=l65 lab=TAIL2}
N 1380 -450 1360 -450 {lab=NBIAS}
C {devices/lab_pin.sym} 1360 -450 0 0 {name=l66 lab=NBIAS}
N 1420 -420 1440 -420 {lab=VSS}
C {devices/lab_pin.sym} 1440 -420 0 1 {name=l67 lab=VSS}
N 1420 -450 1440 -450 {lab=VSS}
C {devices/lab_pin.sym} 1440 -450 0 1 {name=l68 lab=VSS}
T {output inverter} 1700 -900 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1700 -800 0 0 {name=M18
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 1720 -830 1740 -830 {lab=VDD}
C {devices/lab_pin.sym} 1740 -830 0 1 {name=l69 lab=VDD}
N 1680 -800 1660 -800 {lab=SECOND}
C {devices/lab_pin.sym} 1660 -800 0 0 {name=l70 lab=SECOND}
N 1720 -770 1740 -770 {lab=OUT}
C {devices/lab_pin.sym} 1740 -770 0 1 {name=l71 lab=OUT}
N 1720 -800 1740 -800 {lab=VDD}
C {devices/lab_pin.sym} 1740 -800 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -650 0 0 {name=M19
L=0.15
W=0.5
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
N 1720 -680 1740 -680 {lab=OUT}
C {devices/lab_pin.sym} 1740 -680 0 1 {name=l73 lab=OUT}
N 1680 -650 1660 -650 {lab=SECOND}
C {devices/lab_pin.sym} 1660 -650 0 0 {name=l74 lab=SECOND}
N 1720 -620 1740 -620 {lab=VSS}
C {devices/lab_pin.sym} 1740 -620 0 1 {name=l75 lab=VSS}
N 1720 -650 1740 -650 {lab=VSS}
C {devices/lab_pin.sym} 1740 -650 0 1 {name=l76 lab=VSS}
T {wire loads} 1300 -250 0 0 0.4 0.4 {}
C {devices/capa.sym} 1300 -150 0 0 {name=C1 m=1 value=5f}
N 1300 -180 1300 -200 {lab=DRAINP}
C {devices/lab_pin.sym} 1300 -200 0 1 {name=l77 lab=DRAINP}
N 1300 -120 1300 -100 {lab=VSS}
C {devices/lab_pin.sym} 1300 -100 0 1 {name=l78 lab=VSS}
C {devices/capa.sym} 1400 -150 0 0 {name=C2 m=1 value=5f}
N 1400 -180 1400 -200 {lab=DRAINN}
C {devices/lab_pin.sym} 1400 -200 0 1 {name=l79 lab=DRAINN}
N 1400 -120 1400 -100 {lab=VSS}
C {devices/lab_pin.sym} 1400 -100 0 1 {name=l80 lab=VSS}
C {devices/capa.sym} 1500 -150 0 0 {name=C3 m=1 value=5f}
N 1500 -180 1500 -200 {lab=TAIL}
C {devices/lab_pin.sym} 1500 -200 0 1 {name=l81 lab=TAIL}
N 1500 -120 1500 -100 {lab=VSS}
C {devices/lab_pin.sym} 1500 -100 0 1 {name=l82 lab=VSS}
C {devices/capa.sym} 1600 -150 0 0 {name=C4 m=1 value=3f}
N 1600 -180 1600 -200 {lab=SECOND}
C {devices/lab_pin.sym} 1600 -200 0 1 {name=l83 lab=SECOND}
N 1600 -120 1600 -100 {lab=VSS}
C {devices/lab_pin.sym} 1600 -100 0 1 {name=l84 lab=VSS}
C {devices/capa.sym} 1700 -150 0 0 {name=C5 m=1 value=3f}
N 1700 -180 1700 -200 {lab=MIRROR}
C {devices/lab_pin.sym} 1700 -200 0 1 {name=l85 lab=MIRROR}
N 1700 -120 1700 -100 {lab=VSS}
C {devices/lab_pin.sym} 1700 -100 0 1 {name=l86 lab=VSS}
C {devices/capa.sym} 1800 -150 0 0 {name=C6 m=1 value=3f}
N 1800 -180 1800 -200 {lab=PBIAS}
C {devices/lab_pin.sym} 1800 -200 0 1 {name=l87 lab=PBIAS}
N 1800 -120 1800 -100 {lab=VSS}
C {devices/lab_pin.sym} 1800 -100 0 1 {name=l88 lab=VSS}
C {devices/capa.sym} 1900 -150 0 0 {name=C7 m=1 value=3f}
N 1900 -180 1900 -200 {lab=OUT}
C {devices/lab_pin.sym} 1900 -200 0 1 {name=l89 lab=OUT}
N 1900 -120 1900 -100 {lab=VSS}
C {devices/lab_pin.sym} 1900 -100 0 1 {name=l90 lab=VSS}
C {devices/capa.sym} 2000 -150 0 0 {name=C8 m=1 value=2f}
N 2000 -180 2000 -200 {lab=TAIL2}
C {devices/lab_pin.sym} 2000 -200 0 1 {name=l91 lab=TAIL2}
N 2000 -120 2000 -100 {lab=VSS}
C {devices/lab_pin.sym} 2000 -100 0 1 {name=l92 lab=VSS}
