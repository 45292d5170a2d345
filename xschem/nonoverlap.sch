v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nonoverlap: two-phase non-overlap generator (nfet_01v8 / pfet_01v8 only)} -200 -560 0 0 0.4 0.4 {}
T {typed out by scripts/clock/gen_sch.py} -200 -500 0 0 0.4 0.4 {}
T {PH2 = NOR3(c2, en2b, fb1) is high only while CLK and its delayed copy are high; PH1 = NOR3(c1, en1b, fb2) only while both are low.} -200 -440 0 0 0.4 0.4 {}
T {c1 = NAND(clkb, clkdb), c2 = NAND(clki, clkd): a phase starts on the delayed clock edge (4 inverters L=1, >=1.5 ns at ss_cold, so} -200 -380 0 0 0.4 0.4 {}
T {the enable flops have settled) and ends on the direct edge, so a phase never runs past its CLK half.} -200 -320 0 0 0.4 0.4 {}
T {fb1/fb2: each PH output through two L=2.4 delay inverters into the other NOR3 (dead time about 4 ns at ff_hot, 7 ns at ss_cold).} -200 -260 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=EN1}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=EN2}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=PH1}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=PH2}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MN1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l0D sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 80 0 0 0 {name=l0G sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 120 30 0 1 {name=l0S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 0 0 1 {name=l0B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MP2
W=0.84
L=0.18
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 440 30 0 1 {name=l1D sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 400 0 0 0 {name=l1G sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l1S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 0 0 1 {name=l1B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 740 0 0 0 {name=MN3
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 760 -30 0 1 {name=l2D sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 720 0 0 0 {name=l2G sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 760 30 0 1 {name=l2S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 0 0 1 {name=l2B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1060 0 0 0 {name=MP4
W=0.84
L=0.18
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1080 30 0 1 {name=l3D sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l3G sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1080 -30 0 1 {name=l3S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l3B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 0 0 0 {name=MN5
W=0.42
L=1.0
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l4D sig_type=std_logic lab=cd1}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l4G sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l4S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1400 0 0 1 {name=l4B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MP6
W=1.0
L=1.0
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l5D sig_type=std_logic lab=cd1}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l5G sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l5S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l5B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2020 0 0 0 {name=MN7
W=0.42
L=1.0
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2040 -30 0 1 {name=l6D sig_type=std_logic lab=cd2}
C {devices/lab_pin.sym} 2000 0 0 0 {name=l6G sig_type=std_logic lab=cd1}
C {devices/lab_pin.sym} 2040 30 0 1 {name=l6S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2040 0 0 1 {name=l6B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2340 0 0 0 {name=MP8
W=1.0
L=1.0
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2360 30 0 1 {name=l7D sig_type=std_logic lab=cd2}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l7G sig_type=std_logic lab=cd1}
C {devices/lab_pin.sym} 2360 -30 0 1 {name=l7S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2360 0 0 1 {name=l7B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2660 0 0 0 {name=MN9
W=0.42
L=1.0
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2680 -30 0 1 {name=l8D sig_type=std_logic lab=cd3}
C {devices/lab_pin.sym} 2640 0 0 0 {name=l8G sig_type=std_logic lab=cd2}
C {devices/lab_pin.sym} 2680 30 0 1 {name=l8S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2680 0 0 1 {name=l8B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2980 0 0 0 {name=MP10
W=1.0
L=1.0
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3000 30 0 1 {name=l9D sig_type=std_logic lab=cd3}
C {devices/lab_pin.sym} 2960 0 0 0 {name=l9G sig_type=std_logic lab=cd2}
C {devices/lab_pin.sym} 3000 -30 0 1 {name=l9S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3000 0 0 1 {name=l9B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MN11
W=0.42
L=1.0
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 170 0 1 {name=l10D sig_type=std_logic lab=clkdb}
C {devices/lab_pin.sym} 80 200 0 0 {name=l10G sig_type=std_logic lab=cd3}
C {devices/lab_pin.sym} 120 230 0 1 {name=l10S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 200 0 1 {name=l10B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 200 0 0 {name=MP12
W=1.0
L=1.0
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 440 230 0 1 {name=l11D sig_type=std_logic lab=clkdb}
C {devices/lab_pin.sym} 400 200 0 0 {name=l11G sig_type=std_logic lab=cd3}
C {devices/lab_pin.sym} 440 170 0 1 {name=l11S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 200 0 1 {name=l11B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 740 200 0 0 {name=MN13
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 760 170 0 1 {name=l12D sig_type=std_logic lab=clkd}
C {devices/lab_pin.sym} 720 200 0 0 {name=l12G sig_type=std_logic lab=clkdb}
C {devices/lab_pin.sym} 760 230 0 1 {name=l12S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 200 0 1 {name=l12B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1060 200 0 0 {name=MP14
W=0.84
L=0.18
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1080 230 0 1 {name=l13D sig_type=std_logic lab=clkd}
C {devices/lab_pin.sym} 1040 200 0 0 {name=l13G sig_type=std_logic lab=clkdb}
C {devices/lab_pin.sym} 1080 170 0 1 {name=l13S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 200 0 1 {name=l13B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 200 0 0 {name=MN15
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1400 170 0 1 {name=l14D sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1360 200 0 0 {name=l14G sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1400 230 0 1 {name=l14S sig_type=std_logic lab=c1_n}
C {devices/lab_pin.sym} 1400 200 0 1 {name=l14B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=MN16
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1720 170 0 1 {name=l15D sig_type=std_logic lab=c1_n}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l15G sig_type=std_logic lab=clkdb}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l15S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l15B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2020 200 0 0 {name=MP17
W=0.84
L=0.18
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2040 230 0 1 {name=l16D sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 2000 200 0 0 {name=l16G sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 2040 170 0 1 {name=l16S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2040 200 0 1 {name=l16B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2340 200 0 0 {name=MP18
W=0.84
L=0.18
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2360 230 0 1 {name=l17D sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 2320 200 0 0 {name=l17G sig_type=std_logic lab=clkdb}
C {devices/lab_pin.sym} 2360 170 0 1 {name=l17S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2360 200 0 1 {name=l17B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2660 200 0 0 {name=MN19
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2680 170 0 1 {name=l18D sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 2640 200 0 0 {name=l18G sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 2680 230 0 1 {name=l18S sig_type=std_logic lab=c2_n}
C {devices/lab_pin.sym} 2680 200 0 1 {name=l18B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2980 200 0 0 {name=MN20
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3000 170 0 1 {name=l19D sig_type=std_logic lab=c2_n}
C {devices/lab_pin.sym} 2960 200 0 0 {name=l19G sig_type=std_logic lab=clkd}
C {devices/lab_pin.sym} 3000 230 0 1 {name=l19S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3000 200 0 1 {name=l19B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=MP21
W=0.84
L=0.18
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 430 0 1 {name=l20D sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 80 400 0 0 {name=l20G sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 120 370 0 1 {name=l20S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 400 0 1 {name=l20B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 400 0 0 {name=MP22
W=0.84
L=0.18
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 440 430 0 1 {name=l21D sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 400 400 0 0 {name=l21G sig_type=std_logic lab=clkd}
C {devices/lab_pin.sym} 440 370 0 1 {name=l21S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 400 0 1 {name=l21B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 740 400 0 0 {name=MN23
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 760 370 0 1 {name=l22D sig_type=std_logic lab=en1b}
C {devices/lab_pin.sym} 720 400 0 0 {name=l22G sig_type=std_logic lab=EN1}
C {devices/lab_pin.sym} 760 430 0 1 {name=l22S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 400 0 1 {name=l22B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1060 400 0 0 {name=MP24
W=0.84
L=0.18
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1080 430 0 1 {name=l23D sig_type=std_logic lab=en1b}
C {devices/lab_pin.sym} 1040 400 0 0 {name=l23G sig_type=std_logic lab=EN1}
C {devices/lab_pin.sym} 1080 370 0 1 {name=l23S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 400 0 1 {name=l23B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 400 0 0 {name=MN25
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1400 370 0 1 {name=l24D sig_type=std_logic lab=en2b}
C {devices/lab_pin.sym} 1360 400 0 0 {name=l24G sig_type=std_logic lab=EN2}
C {devices/lab_pin.sym} 1400 430 0 1 {name=l24S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1400 400 0 1 {name=l24B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 400 0 0 {name=MP26
W=0.84
L=0.18
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1720 430 0 1 {name=l25D sig_type=std_logic lab=en2b}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l25G sig_type=std_logic lab=EN2}
C {devices/lab_pin.sym} 1720 370 0 1 {name=l25S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 400 0 1 {name=l25B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2020 400 0 0 {name=MP27
W=2.0
L=0.18
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2040 430 0 1 {name=l26D sig_type=std_logic lab=ph1i}
C {devices/lab_pin.sym} 2000 400 0 0 {name=l26G sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 2040 370 0 1 {name=l26S sig_type=std_logic lab=ph1i_p1}
C {devices/lab_pin.sym} 2040 400 0 1 {name=l26B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2340 400 0 0 {name=MP28
W=2.0
L=0.18
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2360 430 0 1 {name=l27D sig_type=std_logic lab=ph1i_p1}
C {devices/lab_pin.sym} 2320 400 0 0 {name=l27G sig_type=std_logic lab=en1b}
C {devices/lab_pin.sym} 2360 370 0 1 {name=l27S sig_type=std_logic lab=ph1i_p2}
C {devices/lab_pin.sym} 2360 400 0 1 {name=l27B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2660 400 0 0 {name=MP29
W=2.0
L=0.18
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2680 430 0 1 {name=l28D sig_type=std_logic lab=ph1i_p2}
C {devices/lab_pin.sym} 2640 400 0 0 {name=l28G sig_type=std_logic lab=fb2}
C {devices/lab_pin.sym} 2680 370 0 1 {name=l28S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2680 400 0 1 {name=l28B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2980 400 0 0 {name=MN30
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3000 370 0 1 {name=l29D sig_type=std_logic lab=ph1i}
C {devices/lab_pin.sym} 2960 400 0 0 {name=l29G sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 3000 430 0 1 {name=l29S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3000 400 0 1 {name=l29B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 600 0 0 {name=MN31
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 570 0 1 {name=l30D sig_type=std_logic lab=ph1i}
C {devices/lab_pin.sym} 80 600 0 0 {name=l30G sig_type=std_logic lab=en1b}
C {devices/lab_pin.sym} 120 630 0 1 {name=l30S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 600 0 1 {name=l30B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 600 0 0 {name=MN32
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 440 570 0 1 {name=l31D sig_type=std_logic lab=ph1i}
C {devices/lab_pin.sym} 400 600 0 0 {name=l31G sig_type=std_logic lab=fb2}
C {devices/lab_pin.sym} 440 630 0 1 {name=l31S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 600 0 1 {name=l31B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 740 600 0 0 {name=MP33
W=2.0
L=0.18
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 760 630 0 1 {name=l32D sig_type=std_logic lab=ph2i}
C {devices/lab_pin.sym} 720 600 0 0 {name=l32G sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 760 570 0 1 {name=l32S sig_type=std_logic lab=ph2i_p1}
C {devices/lab_pin.sym} 760 600 0 1 {name=l32B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1060 600 0 0 {name=MP34
W=2.0
L=0.18
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1080 630 0 1 {name=l33D sig_type=std_logic lab=ph2i_p1}
C {devices/lab_pin.sym} 1040 600 0 0 {name=l33G sig_type=std_logic lab=en2b}
C {devices/lab_pin.sym} 1080 570 0 1 {name=l33S sig_type=std_logic lab=ph2i_p2}
C {devices/lab_pin.sym} 1080 600 0 1 {name=l33B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1380 600 0 0 {name=MP35
W=2.0
L=0.18
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1400 630 0 1 {name=l34D sig_type=std_logic lab=ph2i_p2}
C {devices/lab_pin.sym} 1360 600 0 0 {name=l34G sig_type=std_logic lab=fb1}
C {devices/lab_pin.sym} 1400 570 0 1 {name=l34S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 600 0 1 {name=l34B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 600 0 0 {name=MN36
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1720 570 0 1 {name=l35D sig_type=std_logic lab=ph2i}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l35G sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1720 630 0 1 {name=l35S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 600 0 1 {name=l35B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2020 600 0 0 {name=MN37
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2040 570 0 1 {name=l36D sig_type=std_logic lab=ph2i}
C {devices/lab_pin.sym} 2000 600 0 0 {name=l36G sig_type=std_logic lab=en2b}
C {devices/lab_pin.sym} 2040 630 0 1 {name=l36S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2040 600 0 1 {name=l36B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2340 600 0 0 {name=MN38
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2360 570 0 1 {name=l37D sig_type=std_logic lab=ph2i}
C {devices/lab_pin.sym} 2320 600 0 0 {name=l37G sig_type=std_logic lab=fb1}
C {devices/lab_pin.sym} 2360 630 0 1 {name=l37S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2360 600 0 1 {name=l37B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2660 600 0 0 {name=MN39
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2680 570 0 1 {name=l38D sig_type=std_logic lab=ph1b}
C {devices/lab_pin.sym} 2640 600 0 0 {name=l38G sig_type=std_logic lab=ph1i}
C {devices/lab_pin.sym} 2680 630 0 1 {name=l38S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2680 600 0 1 {name=l38B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2980 600 0 0 {name=MP40
W=1.0
L=0.18
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3000 630 0 1 {name=l39D sig_type=std_logic lab=ph1b}
C {devices/lab_pin.sym} 2960 600 0 0 {name=l39G sig_type=std_logic lab=ph1i}
C {devices/lab_pin.sym} 3000 570 0 1 {name=l39S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3000 600 0 1 {name=l39B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 800 0 0 {name=MN41
W=1.0
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 770 0 1 {name=l40D sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 80 800 0 0 {name=l40G sig_type=std_logic lab=ph1b}
C {devices/lab_pin.sym} 120 830 0 1 {name=l40S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 800 0 1 {name=l40B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 800 0 0 {name=MP42
W=2.5
L=0.18
nf=1
mult=1
ad=0.725
pd=5.58
as=0.725
ps=5.58
nrd=0.116 nrs=0.116
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 440 830 0 1 {name=l41D sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 400 800 0 0 {name=l41G sig_type=std_logic lab=ph1b}
C {devices/lab_pin.sym} 440 770 0 1 {name=l41S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 800 0 1 {name=l41B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 740 800 0 0 {name=MN43
W=0.42
L=2.4
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 760 770 0 1 {name=l42D sig_type=std_logic lab=fd1_1}
C {devices/lab_pin.sym} 720 800 0 0 {name=l42G sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 760 830 0 1 {name=l42S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 800 0 1 {name=l42B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1060 800 0 0 {name=MP44
W=1.2
L=2.4
nf=1
mult=1
ad=0.348
pd=2.98
as=0.348
ps=2.98
nrd=0.2417 nrs=0.2417
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1080 830 0 1 {name=l43D sig_type=std_logic lab=fd1_1}
C {devices/lab_pin.sym} 1040 800 0 0 {name=l43G sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 1080 770 0 1 {name=l43S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 800 0 1 {name=l43B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 800 0 0 {name=MN45
W=0.42
L=2.4
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1400 770 0 1 {name=l44D sig_type=std_logic lab=fb1}
C {devices/lab_pin.sym} 1360 800 0 0 {name=l44G sig_type=std_logic lab=fd1_1}
C {devices/lab_pin.sym} 1400 830 0 1 {name=l44S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1400 800 0 1 {name=l44B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 800 0 0 {name=MP46
W=1.2
L=2.4
nf=1
mult=1
ad=0.348
pd=2.98
as=0.348
ps=2.98
nrd=0.2417 nrs=0.2417
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1720 830 0 1 {name=l45D sig_type=std_logic lab=fb1}
C {devices/lab_pin.sym} 1680 800 0 0 {name=l45G sig_type=std_logic lab=fd1_1}
C {devices/lab_pin.sym} 1720 770 0 1 {name=l45S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 800 0 1 {name=l45B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2020 800 0 0 {name=MN47
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2040 770 0 1 {name=l46D sig_type=std_logic lab=ph2b}
C {devices/lab_pin.sym} 2000 800 0 0 {name=l46G sig_type=std_logic lab=ph2i}
C {devices/lab_pin.sym} 2040 830 0 1 {name=l46S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2040 800 0 1 {name=l46B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2340 800 0 0 {name=MP48
W=1.0
L=0.18
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2360 830 0 1 {name=l47D sig_type=std_logic lab=ph2b}
C {devices/lab_pin.sym} 2320 800 0 0 {name=l47G sig_type=std_logic lab=ph2i}
C {devices/lab_pin.sym} 2360 770 0 1 {name=l47S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2360 800 0 1 {name=l47B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2660 800 0 0 {name=MN49
W=1.0
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2680 770 0 1 {name=l48D sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 2640 800 0 0 {name=l48G sig_type=std_logic lab=ph2b}
C {devices/lab_pin.sym} 2680 830 0 1 {name=l48S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2680 800 0 1 {name=l48B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2980 800 0 0 {name=MP50
W=2.5
L=0.18
nf=1
mult=1
ad=0.725
pd=5.58
as=0.725
ps=5.58
nrd=0.116 nrs=0.116
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3000 830 0 1 {name=l49D sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 2960 800 0 0 {name=l49G sig_type=std_logic lab=ph2b}
C {devices/lab_pin.sym} 3000 770 0 1 {name=l49S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3000 800 0 1 {name=l49B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 1000 0 0 {name=MN51
W=0.42
L=2.4
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 970 0 1 {name=l50D sig_type=std_logic lab=fd2_1}
C {devices/lab_pin.sym} 80 1000 0 0 {name=l50G sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 120 1030 0 1 {name=l50S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 1000 0 1 {name=l50B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 1000 0 0 {name=MP52
W=1.2
L=2.4
nf=1
mult=1
ad=0.348
pd=2.98
as=0.348
ps=2.98
nrd=0.2417 nrs=0.2417
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 440 1030 0 1 {name=l51D sig_type=std_logic lab=fd2_1}
C {devices/lab_pin.sym} 400 1000 0 0 {name=l51G sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 440 970 0 1 {name=l51S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 1000 0 1 {name=l51B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 740 1000 0 0 {name=MN53
W=0.42
L=2.4
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 760 970 0 1 {name=l52D sig_type=std_logic lab=fb2}
C {devices/lab_pin.sym} 720 1000 0 0 {name=l52G sig_type=std_logic lab=fd2_1}
C {devices/lab_pin.sym} 760 1030 0 1 {name=l52S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 1000 0 1 {name=l52B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1060 1000 0 0 {name=MP54
W=1.2
L=2.4
nf=1
mult=1
ad=0.348
pd=2.98
as=0.348
ps=2.98
nrd=0.2417 nrs=0.2417
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1080 1030 0 1 {name=l53D sig_type=std_logic lab=fb2}
C {devices/lab_pin.sym} 1040 1000 0 0 {name=l53G sig_type=std_logic lab=fd2_1}
C {devices/lab_pin.sym} 1080 970 0 1 {name=l53S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 1000 0 1 {name=l53B sig_type=std_logic lab=VDD}
