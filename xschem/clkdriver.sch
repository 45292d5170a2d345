v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkdriver: current-limited charge-pump clock driver (nfet_01v8 / pfet_01v8 only)} -200 -620 0 0 0.4 0.4 {}
T {typed out by scripts/clock/gen_sch.py} -200 -560 0 0 0.4 0.4 {}
T {CK = not PH. Pull-down: MNMIR (mirror of nbh) + series switch MNSW (gate dn = PH and CKX above mid-rail).} -200 -500 0 0 0.4 0.4 {}
T {Pull-up: MPMIR (mirror of pb) + series switch MPSW (gate pub = NAND(phb, PH delayed), so the rise waits ~6 ns at ss_cold after PH falls).} -200 -440 0 0 0.4 0.4 {}
T {Bias: NBIAS drives only the gates of MNREF1-4 (0.5 uA), so switching never kicks NBIAS; pb = PMOS diode stack, nbh = NMOS diode stack} -200 -380 0 0 0.4 0.4 {}
T {fed by the matched copy MPPC; MNCAP / MPCAP hold nbh / pb against the switches. Mirrors stay biased; only the series switches toggle.} -200 -320 0 0 0.4 0.4 {}
T {BS = full-swing copy of CK sensed at mid-rail (4 inverters); PD = NOR(phb, BS) = PH and not BS.} -200 -260 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=PH}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=NBIAS}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=CKX}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=CK}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=BS}
C {devices/opin.sym} -200 200 0 0 {name=p6 lab=PD}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=VSS}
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
C {devices/lab_pin.sym} 120 -30 0 1 {name=l0D sig_type=std_logic lab=phb}
C {devices/lab_pin.sym} 80 0 0 0 {name=l0G sig_type=std_logic lab=PH}
C {devices/lab_pin.sym} 120 30 0 1 {name=l0S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 0 0 1 {name=l0B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MP2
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 440 30 0 1 {name=l1D sig_type=std_logic lab=phb}
C {devices/lab_pin.sym} 400 0 0 0 {name=l1G sig_type=std_logic lab=PH}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l1S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 0 0 1 {name=l1B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 740 0 0 0 {name=MN3
W=0.42
L=2.6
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
C {devices/lab_pin.sym} 760 -30 0 1 {name=l2D sig_type=std_logic lab=phd1}
C {devices/lab_pin.sym} 720 0 0 0 {name=l2G sig_type=std_logic lab=phb}
C {devices/lab_pin.sym} 760 30 0 1 {name=l2S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 0 0 1 {name=l2B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1060 0 0 0 {name=MP4
W=1.2
L=2.6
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
C {devices/lab_pin.sym} 1080 30 0 1 {name=l3D sig_type=std_logic lab=phd1}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l3G sig_type=std_logic lab=phb}
C {devices/lab_pin.sym} 1080 -30 0 1 {name=l3S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l3B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 0 0 0 {name=MN5
W=0.42
L=2.6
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
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l4D sig_type=std_logic lab=phd2}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l4G sig_type=std_logic lab=phd1}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l4S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1400 0 0 1 {name=l4B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MP6
W=1.2
L=2.6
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
C {devices/lab_pin.sym} 1720 30 0 1 {name=l5D sig_type=std_logic lab=phd2}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l5G sig_type=std_logic lab=phd1}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l5S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l5B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2020 0 0 0 {name=MN7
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
C {devices/lab_pin.sym} 2040 -30 0 1 {name=l6D sig_type=std_logic lab=pub}
C {devices/lab_pin.sym} 2000 0 0 0 {name=l6G sig_type=std_logic lab=phb}
C {devices/lab_pin.sym} 2040 30 0 1 {name=l6S sig_type=std_logic lab=pub_n}
C {devices/lab_pin.sym} 2040 0 0 1 {name=l6B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2340 0 0 0 {name=MN8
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
C {devices/lab_pin.sym} 2360 -30 0 1 {name=l7D sig_type=std_logic lab=pub_n}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l7G sig_type=std_logic lab=phd2}
C {devices/lab_pin.sym} 2360 30 0 1 {name=l7S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2360 0 0 1 {name=l7B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2660 0 0 0 {name=MP9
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
C {devices/lab_pin.sym} 2680 30 0 1 {name=l8D sig_type=std_logic lab=pub}
C {devices/lab_pin.sym} 2640 0 0 0 {name=l8G sig_type=std_logic lab=phb}
C {devices/lab_pin.sym} 2680 -30 0 1 {name=l8S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2680 0 0 1 {name=l8B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2980 0 0 0 {name=MP10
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
C {devices/lab_pin.sym} 3000 30 0 1 {name=l9D sig_type=std_logic lab=pub}
C {devices/lab_pin.sym} 2960 0 0 0 {name=l9G sig_type=std_logic lab=phd2}
C {devices/lab_pin.sym} 3000 -30 0 1 {name=l9S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3000 0 0 1 {name=l9B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MNSX1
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
C {devices/lab_pin.sym} 120 170 0 1 {name=l10D sig_type=std_logic lab=ckxl}
C {devices/lab_pin.sym} 80 200 0 0 {name=l10G sig_type=std_logic lab=CKX}
C {devices/lab_pin.sym} 120 230 0 1 {name=l10S sig_type=std_logic lab=ckxs}
C {devices/lab_pin.sym} 120 200 0 1 {name=l10B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 200 0 0 {name=MNSX2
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
C {devices/lab_pin.sym} 440 170 0 1 {name=l11D sig_type=std_logic lab=ckxs}
C {devices/lab_pin.sym} 400 200 0 0 {name=l11G sig_type=std_logic lab=CKX}
C {devices/lab_pin.sym} 440 230 0 1 {name=l11S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 200 0 1 {name=l11B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 740 200 0 0 {name=MPSX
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
C {devices/lab_pin.sym} 760 230 0 1 {name=l12D sig_type=std_logic lab=ckxl}
C {devices/lab_pin.sym} 720 200 0 0 {name=l12G sig_type=std_logic lab=CKX}
C {devices/lab_pin.sym} 760 170 0 1 {name=l12S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 200 0 1 {name=l12B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1060 200 0 0 {name=MN14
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
C {devices/lab_pin.sym} 1080 170 0 1 {name=l13D sig_type=std_logic lab=ckxh}
C {devices/lab_pin.sym} 1040 200 0 0 {name=l13G sig_type=std_logic lab=ckxl}
C {devices/lab_pin.sym} 1080 230 0 1 {name=l13S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 200 0 1 {name=l13B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1380 200 0 0 {name=MP15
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
C {devices/lab_pin.sym} 1400 230 0 1 {name=l14D sig_type=std_logic lab=ckxh}
C {devices/lab_pin.sym} 1360 200 0 0 {name=l14G sig_type=std_logic lab=ckxl}
C {devices/lab_pin.sym} 1400 170 0 1 {name=l14S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 200 0 1 {name=l14B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=MP16
W=1.68
L=0.18
nf=1
mult=1
ad=0.4872
pd=3.94
as=0.4872
ps=3.94
nrd=0.1726 nrs=0.1726
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l15D sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l15G sig_type=std_logic lab=ckxh}
C {devices/lab_pin.sym} 1720 170 0 1 {name=l15S sig_type=std_logic lab=dnb_p}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l15B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2020 200 0 0 {name=MP17
W=1.68
L=0.18
nf=1
mult=1
ad=0.4872
pd=3.94
as=0.4872
ps=3.94
nrd=0.1726 nrs=0.1726
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2040 230 0 1 {name=l16D sig_type=std_logic lab=dnb_p}
C {devices/lab_pin.sym} 2000 200 0 0 {name=l16G sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 2040 170 0 1 {name=l16S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2040 200 0 1 {name=l16B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2340 200 0 0 {name=MN18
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
C {devices/lab_pin.sym} 2360 170 0 1 {name=l17D sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 2320 200 0 0 {name=l17G sig_type=std_logic lab=ckxh}
C {devices/lab_pin.sym} 2360 230 0 1 {name=l17S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2360 200 0 1 {name=l17B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2660 200 0 0 {name=MN19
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
C {devices/lab_pin.sym} 2680 170 0 1 {name=l18D sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 2640 200 0 0 {name=l18G sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 2680 230 0 1 {name=l18S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2680 200 0 1 {name=l18B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2980 200 0 0 {name=MP20
W=6.0
L=0.18
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0.04833 nrs=0.04833
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3000 230 0 1 {name=l19D sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 2960 200 0 0 {name=l19G sig_type=std_logic lab=phb}
C {devices/lab_pin.sym} 3000 170 0 1 {name=l19S sig_type=std_logic lab=dn_p}
C {devices/lab_pin.sym} 3000 200 0 1 {name=l19B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=MP21
W=6.0
L=0.18
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0.04833 nrs=0.04833
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 430 0 1 {name=l20D sig_type=std_logic lab=dn_p}
C {devices/lab_pin.sym} 80 400 0 0 {name=l20G sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 120 370 0 1 {name=l20S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 400 0 1 {name=l20B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 400 0 0 {name=MN22
W=1.5
L=0.15
nf=1
mult=1
ad=0.435
pd=3.58
as=0.435
ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 440 370 0 1 {name=l21D sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 400 400 0 0 {name=l21G sig_type=std_logic lab=phb}
C {devices/lab_pin.sym} 440 430 0 1 {name=l21S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 400 0 1 {name=l21B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 740 400 0 0 {name=MN23
W=1.5
L=0.15
nf=1
mult=1
ad=0.435
pd=3.58
as=0.435
ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 760 370 0 1 {name=l22D sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 720 400 0 0 {name=l22G sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 760 430 0 1 {name=l22S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 400 0 1 {name=l22B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1060 400 0 0 {name=MNREF1
W=4
L=2
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1080 370 0 1 {name=l23D sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1040 400 0 0 {name=l23G sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1080 430 0 1 {name=l23S sig_type=std_logic lab=rs1}
C {devices/lab_pin.sym} 1080 400 0 1 {name=l23B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1380 400 0 0 {name=MNREF2
W=4
L=2
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1400 370 0 1 {name=l24D sig_type=std_logic lab=rs1}
C {devices/lab_pin.sym} 1360 400 0 0 {name=l24G sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1400 430 0 1 {name=l24S sig_type=std_logic lab=rs2}
C {devices/lab_pin.sym} 1400 400 0 1 {name=l24B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 400 0 0 {name=MNREF3
W=4
L=2
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1720 370 0 1 {name=l25D sig_type=std_logic lab=rs2}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l25G sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1720 430 0 1 {name=l25S sig_type=std_logic lab=rs3}
C {devices/lab_pin.sym} 1720 400 0 1 {name=l25B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2020 400 0 0 {name=MNREF4
W=4
L=2
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2040 370 0 1 {name=l26D sig_type=std_logic lab=rs3}
C {devices/lab_pin.sym} 2000 400 0 0 {name=l26G sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 2040 430 0 1 {name=l26S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2040 400 0 1 {name=l26B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2340 400 0 0 {name=MPPD1
W=1.0
L=0.5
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
C {devices/lab_pin.sym} 2360 430 0 1 {name=l27D sig_type=std_logic lab=pd1}
C {devices/lab_pin.sym} 2320 400 0 0 {name=l27G sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2360 370 0 1 {name=l27S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2360 400 0 1 {name=l27B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2660 400 0 0 {name=MPPD2
W=1.0
L=0.5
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
C {devices/lab_pin.sym} 2680 430 0 1 {name=l28D sig_type=std_logic lab=pd2}
C {devices/lab_pin.sym} 2640 400 0 0 {name=l28G sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2680 370 0 1 {name=l28S sig_type=std_logic lab=pd1}
C {devices/lab_pin.sym} 2680 400 0 1 {name=l28B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2980 400 0 0 {name=MPPD3
W=1.0
L=0.5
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
C {devices/lab_pin.sym} 3000 430 0 1 {name=l29D sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2960 400 0 0 {name=l29G sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 3000 370 0 1 {name=l29S sig_type=std_logic lab=pd2}
C {devices/lab_pin.sym} 3000 400 0 1 {name=l29B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 600 0 0 {name=MPPC1
W=1.0
L=0.5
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
C {devices/lab_pin.sym} 120 630 0 1 {name=l30D sig_type=std_logic lab=pc1}
C {devices/lab_pin.sym} 80 600 0 0 {name=l30G sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 120 570 0 1 {name=l30S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 600 0 1 {name=l30B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 600 0 0 {name=MPPC2
W=1.0
L=0.5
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
C {devices/lab_pin.sym} 440 630 0 1 {name=l31D sig_type=std_logic lab=pc2}
C {devices/lab_pin.sym} 400 600 0 0 {name=l31G sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 440 570 0 1 {name=l31S sig_type=std_logic lab=pc1}
C {devices/lab_pin.sym} 440 600 0 1 {name=l31B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 740 600 0 0 {name=MPPC3
W=1.0
L=0.5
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
C {devices/lab_pin.sym} 760 630 0 1 {name=l32D sig_type=std_logic lab=nbh}
C {devices/lab_pin.sym} 720 600 0 0 {name=l32G sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 760 570 0 1 {name=l32S sig_type=std_logic lab=pc2}
C {devices/lab_pin.sym} 760 600 0 1 {name=l32B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1060 600 0 0 {name=MND1
W=1.0
L=0.5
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
C {devices/lab_pin.sym} 1080 570 0 1 {name=l33D sig_type=std_logic lab=nbh}
C {devices/lab_pin.sym} 1040 600 0 0 {name=l33G sig_type=std_logic lab=nbh}
C {devices/lab_pin.sym} 1080 630 0 1 {name=l33S sig_type=std_logic lab=nd1}
C {devices/lab_pin.sym} 1080 600 0 1 {name=l33B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1380 600 0 0 {name=MND2
W=1.0
L=0.5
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
C {devices/lab_pin.sym} 1400 570 0 1 {name=l34D sig_type=std_logic lab=nd1}
C {devices/lab_pin.sym} 1360 600 0 0 {name=l34G sig_type=std_logic lab=nbh}
C {devices/lab_pin.sym} 1400 630 0 1 {name=l34S sig_type=std_logic lab=nd2}
C {devices/lab_pin.sym} 1400 600 0 1 {name=l34B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 600 0 0 {name=MND3
W=1.0
L=0.5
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
C {devices/lab_pin.sym} 1720 570 0 1 {name=l35D sig_type=std_logic lab=nd2}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l35G sig_type=std_logic lab=nbh}
C {devices/lab_pin.sym} 1720 630 0 1 {name=l35S sig_type=std_logic lab=nd3}
C {devices/lab_pin.sym} 1720 600 0 1 {name=l35B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2020 600 0 0 {name=MND4
W=1.0
L=0.5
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
C {devices/lab_pin.sym} 2040 570 0 1 {name=l36D sig_type=std_logic lab=nd3}
C {devices/lab_pin.sym} 2000 600 0 0 {name=l36G sig_type=std_logic lab=nbh}
C {devices/lab_pin.sym} 2040 630 0 1 {name=l36S sig_type=std_logic lab=nd4}
C {devices/lab_pin.sym} 2040 600 0 1 {name=l36B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2340 600 0 0 {name=MND5
W=1.0
L=0.5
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
C {devices/lab_pin.sym} 2360 570 0 1 {name=l37D sig_type=std_logic lab=nd4}
C {devices/lab_pin.sym} 2320 600 0 0 {name=l37G sig_type=std_logic lab=nbh}
C {devices/lab_pin.sym} 2360 630 0 1 {name=l37S sig_type=std_logic lab=nd5}
C {devices/lab_pin.sym} 2360 600 0 1 {name=l37B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2660 600 0 0 {name=MND6
W=1.0
L=0.5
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
C {devices/lab_pin.sym} 2680 570 0 1 {name=l38D sig_type=std_logic lab=nd5}
C {devices/lab_pin.sym} 2640 600 0 0 {name=l38G sig_type=std_logic lab=nbh}
C {devices/lab_pin.sym} 2680 630 0 1 {name=l38S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2680 600 0 1 {name=l38B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2980 600 0 0 {name=MNMIR
W=1.0
L=0.5
nf=1
mult=516
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3000 570 0 1 {name=l39D sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 2960 600 0 0 {name=l39G sig_type=std_logic lab=nbh}
C {devices/lab_pin.sym} 3000 630 0 1 {name=l39S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3000 600 0 1 {name=l39B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 800 0 0 {name=MNSW
W=10
L=0.15
nf=1
mult=6
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 770 0 1 {name=l40D sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 80 800 0 0 {name=l40G sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 120 830 0 1 {name=l40S sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 120 800 0 1 {name=l40B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 800 0 0 {name=MPMIR
W=1.0
L=0.5
nf=1
mult=345
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 440 830 0 1 {name=l41D sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 400 800 0 0 {name=l41G sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 440 770 0 1 {name=l41S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 800 0 1 {name=l41B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 740 800 0 0 {name=MPSW
W=10
L=0.18
nf=1
mult=6
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 760 830 0 1 {name=l42D sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 720 800 0 0 {name=l42G sig_type=std_logic lab=pub}
C {devices/lab_pin.sym} 760 770 0 1 {name=l42S sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 760 800 0 1 {name=l42B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1060 800 0 0 {name=MNCAP
W=5
L=5
nf=1
mult=24
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd=0.058 nrs=0.058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1080 770 0 1 {name=l43D sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1040 800 0 0 {name=l43G sig_type=std_logic lab=nbh}
C {devices/lab_pin.sym} 1080 830 0 1 {name=l43S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 800 0 1 {name=l43B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1380 800 0 0 {name=MPCAP
W=5
L=5
nf=1
mult=32
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd=0.058 nrs=0.058
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1400 830 0 1 {name=l44D sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1360 800 0 0 {name=l44G sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1400 770 0 1 {name=l44S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 800 0 1 {name=l44B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 800 0 0 {name=MN46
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
C {devices/lab_pin.sym} 1720 770 0 1 {name=l45D sig_type=std_logic lab=ckl}
C {devices/lab_pin.sym} 1680 800 0 0 {name=l45G sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1720 830 0 1 {name=l45S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 800 0 1 {name=l45B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2020 800 0 0 {name=MP47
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
C {devices/lab_pin.sym} 2040 830 0 1 {name=l46D sig_type=std_logic lab=ckl}
C {devices/lab_pin.sym} 2000 800 0 0 {name=l46G sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 2040 770 0 1 {name=l46S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2040 800 0 1 {name=l46B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2340 800 0 0 {name=MN48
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
C {devices/lab_pin.sym} 2360 770 0 1 {name=l47D sig_type=std_logic lab=ckh}
C {devices/lab_pin.sym} 2320 800 0 0 {name=l47G sig_type=std_logic lab=ckl}
C {devices/lab_pin.sym} 2360 830 0 1 {name=l47S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2360 800 0 1 {name=l47B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2660 800 0 0 {name=MP49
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
C {devices/lab_pin.sym} 2680 830 0 1 {name=l48D sig_type=std_logic lab=ckh}
C {devices/lab_pin.sym} 2640 800 0 0 {name=l48G sig_type=std_logic lab=ckl}
C {devices/lab_pin.sym} 2680 770 0 1 {name=l48S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2680 800 0 1 {name=l48B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2980 800 0 0 {name=MN50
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
C {devices/lab_pin.sym} 3000 770 0 1 {name=l49D sig_type=std_logic lab=bsset}
C {devices/lab_pin.sym} 2960 800 0 0 {name=l49G sig_type=std_logic lab=ckh}
C {devices/lab_pin.sym} 3000 830 0 1 {name=l49S sig_type=std_logic lab=bsset_n}
C {devices/lab_pin.sym} 3000 800 0 1 {name=l49B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 1000 0 0 {name=MN51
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
C {devices/lab_pin.sym} 120 970 0 1 {name=l50D sig_type=std_logic lab=bsset_n}
C {devices/lab_pin.sym} 80 1000 0 0 {name=l50G sig_type=std_logic lab=phb}
C {devices/lab_pin.sym} 120 1030 0 1 {name=l50S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 1000 0 1 {name=l50B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 1000 0 0 {name=MP52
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
C {devices/lab_pin.sym} 440 1030 0 1 {name=l51D sig_type=std_logic lab=bsset}
C {devices/lab_pin.sym} 400 1000 0 0 {name=l51G sig_type=std_logic lab=ckh}
C {devices/lab_pin.sym} 440 970 0 1 {name=l51S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 1000 0 1 {name=l51B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 740 1000 0 0 {name=MP53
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
C {devices/lab_pin.sym} 760 1030 0 1 {name=l52D sig_type=std_logic lab=bsset}
C {devices/lab_pin.sym} 720 1000 0 0 {name=l52G sig_type=std_logic lab=phb}
C {devices/lab_pin.sym} 760 970 0 1 {name=l52S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 1000 0 1 {name=l52B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1000 0 0 {name=MN54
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
C {devices/lab_pin.sym} 1080 970 0 1 {name=l53D sig_type=std_logic lab=bsclr}
C {devices/lab_pin.sym} 1040 1000 0 0 {name=l53G sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1080 1030 0 1 {name=l53S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 1000 0 1 {name=l53B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1000 0 0 {name=MP55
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
C {devices/lab_pin.sym} 1400 1030 0 1 {name=l54D sig_type=std_logic lab=bsclr}
C {devices/lab_pin.sym} 1360 1000 0 0 {name=l54G sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1400 970 0 1 {name=l54S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 1000 0 1 {name=l54B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1000 0 0 {name=MN56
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
C {devices/lab_pin.sym} 1720 970 0 1 {name=l55D sig_type=std_logic lab=bs1}
C {devices/lab_pin.sym} 1680 1000 0 0 {name=l55G sig_type=std_logic lab=bsset}
C {devices/lab_pin.sym} 1720 1030 0 1 {name=l55S sig_type=std_logic lab=bs1_n}
C {devices/lab_pin.sym} 1720 1000 0 1 {name=l55B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1000 0 0 {name=MN57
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
C {devices/lab_pin.sym} 2040 970 0 1 {name=l56D sig_type=std_logic lab=bs1_n}
C {devices/lab_pin.sym} 2000 1000 0 0 {name=l56G sig_type=std_logic lab=bsq}
C {devices/lab_pin.sym} 2040 1030 0 1 {name=l56S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2040 1000 0 1 {name=l56B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2340 1000 0 0 {name=MP58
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
C {devices/lab_pin.sym} 2360 1030 0 1 {name=l57D sig_type=std_logic lab=bs1}
C {devices/lab_pin.sym} 2320 1000 0 0 {name=l57G sig_type=std_logic lab=bsset}
C {devices/lab_pin.sym} 2360 970 0 1 {name=l57S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2360 1000 0 1 {name=l57B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2660 1000 0 0 {name=MP59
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
C {devices/lab_pin.sym} 2680 1030 0 1 {name=l58D sig_type=std_logic lab=bs1}
C {devices/lab_pin.sym} 2640 1000 0 0 {name=l58G sig_type=std_logic lab=bsq}
C {devices/lab_pin.sym} 2680 970 0 1 {name=l58S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2680 1000 0 1 {name=l58B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2980 1000 0 0 {name=MN60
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
C {devices/lab_pin.sym} 3000 970 0 1 {name=l59D sig_type=std_logic lab=bsq}
C {devices/lab_pin.sym} 2960 1000 0 0 {name=l59G sig_type=std_logic lab=bs1}
C {devices/lab_pin.sym} 3000 1030 0 1 {name=l59S sig_type=std_logic lab=bsq_n}
C {devices/lab_pin.sym} 3000 1000 0 1 {name=l59B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 1200 0 0 {name=MN61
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
C {devices/lab_pin.sym} 120 1170 0 1 {name=l60D sig_type=std_logic lab=bsq_n}
C {devices/lab_pin.sym} 80 1200 0 0 {name=l60G sig_type=std_logic lab=bsclr}
C {devices/lab_pin.sym} 120 1230 0 1 {name=l60S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 1200 0 1 {name=l60B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 1200 0 0 {name=MP62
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
C {devices/lab_pin.sym} 440 1230 0 1 {name=l61D sig_type=std_logic lab=bsq}
C {devices/lab_pin.sym} 400 1200 0 0 {name=l61G sig_type=std_logic lab=bs1}
C {devices/lab_pin.sym} 440 1170 0 1 {name=l61S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 1200 0 1 {name=l61B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 740 1200 0 0 {name=MP63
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
C {devices/lab_pin.sym} 760 1230 0 1 {name=l62D sig_type=std_logic lab=bsq}
C {devices/lab_pin.sym} 720 1200 0 0 {name=l62G sig_type=std_logic lab=bsclr}
C {devices/lab_pin.sym} 760 1170 0 1 {name=l62S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 1200 0 1 {name=l62B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1200 0 0 {name=MN64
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
C {devices/lab_pin.sym} 1080 1170 0 1 {name=l63D sig_type=std_logic lab=bs1b}
C {devices/lab_pin.sym} 1040 1200 0 0 {name=l63G sig_type=std_logic lab=bs1}
C {devices/lab_pin.sym} 1080 1230 0 1 {name=l63S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 1200 0 1 {name=l63B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1200 0 0 {name=MP65
W=2.0
L=0.15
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
C {devices/lab_pin.sym} 1400 1230 0 1 {name=l64D sig_type=std_logic lab=bs1b}
C {devices/lab_pin.sym} 1360 1200 0 0 {name=l64G sig_type=std_logic lab=bs1}
C {devices/lab_pin.sym} 1400 1170 0 1 {name=l64S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 1200 0 1 {name=l64B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1200 0 0 {name=MN66
W=1.5
L=0.15
nf=1
mult=1
ad=0.435
pd=3.58
as=0.435
ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1720 1170 0 1 {name=l65D sig_type=std_logic lab=bs1d}
C {devices/lab_pin.sym} 1680 1200 0 0 {name=l65G sig_type=std_logic lab=bs1b}
C {devices/lab_pin.sym} 1720 1230 0 1 {name=l65S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 1200 0 1 {name=l65B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1200 0 0 {name=MP67
W=3.5
L=0.18
nf=1
mult=1
ad=1.015
pd=7.58
as=1.015
ps=7.58
nrd=0.08286 nrs=0.08286
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2040 1230 0 1 {name=l66D sig_type=std_logic lab=bs1d}
C {devices/lab_pin.sym} 2000 1200 0 0 {name=l66G sig_type=std_logic lab=bs1b}
C {devices/lab_pin.sym} 2040 1170 0 1 {name=l66S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2040 1200 0 1 {name=l66B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1200 0 0 {name=MN68
W=3.0
L=0.15
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd=0.09667 nrs=0.09667
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2360 1170 0 1 {name=l67D sig_type=std_logic lab=bs2}
C {devices/lab_pin.sym} 2320 1200 0 0 {name=l67G sig_type=std_logic lab=bs1d}
C {devices/lab_pin.sym} 2360 1230 0 1 {name=l67S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2360 1200 0 1 {name=l67B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2660 1200 0 0 {name=MP69
W=7.5
L=0.18
nf=1
mult=1
ad=2.175
pd=15.58
as=2.175
ps=15.58
nrd=0.03867 nrs=0.03867
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2680 1230 0 1 {name=l68D sig_type=std_logic lab=bs2}
C {devices/lab_pin.sym} 2640 1200 0 0 {name=l68G sig_type=std_logic lab=bs1d}
C {devices/lab_pin.sym} 2680 1170 0 1 {name=l68S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2680 1200 0 1 {name=l68B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2980 1200 0 0 {name=MN70
W=6.0
L=0.15
nf=1
mult=2
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0.04833 nrs=0.04833
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3000 1170 0 1 {name=l69D sig_type=std_logic lab=BS}
C {devices/lab_pin.sym} 2960 1200 0 0 {name=l69G sig_type=std_logic lab=bs2}
C {devices/lab_pin.sym} 3000 1230 0 1 {name=l69S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3000 1200 0 1 {name=l69B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 1400 0 0 {name=MP71
W=15.0
L=0.15
nf=1
mult=2
ad=4.35
pd=30.58
as=4.35
ps=30.58
nrd=0.01933 nrs=0.01933
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 1430 0 1 {name=l70D sig_type=std_logic lab=BS}
C {devices/lab_pin.sym} 80 1400 0 0 {name=l70G sig_type=std_logic lab=bs2}
C {devices/lab_pin.sym} 120 1370 0 1 {name=l70S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 1400 0 1 {name=l70B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 1400 0 0 {name=MP72
W=6.0
L=0.18
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0.04833 nrs=0.04833
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 440 1430 0 1 {name=l71D sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 400 1400 0 0 {name=l71G sig_type=std_logic lab=phb}
C {devices/lab_pin.sym} 440 1370 0 1 {name=l71S sig_type=std_logic lab=PD_p}
C {devices/lab_pin.sym} 440 1400 0 1 {name=l71B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 740 1400 0 0 {name=MP73
W=6.0
L=0.18
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0.04833 nrs=0.04833
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 760 1430 0 1 {name=l72D sig_type=std_logic lab=PD_p}
C {devices/lab_pin.sym} 720 1400 0 0 {name=l72G sig_type=std_logic lab=BS}
C {devices/lab_pin.sym} 760 1370 0 1 {name=l72S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 1400 0 1 {name=l72B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1400 0 0 {name=MN74
W=1.5
L=0.15
nf=1
mult=1
ad=0.435
pd=3.58
as=0.435
ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1080 1370 0 1 {name=l73D sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1040 1400 0 0 {name=l73G sig_type=std_logic lab=phb}
C {devices/lab_pin.sym} 1080 1430 0 1 {name=l73S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 1400 0 1 {name=l73B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1400 0 0 {name=MN75
W=1.5
L=0.15
nf=1
mult=1
ad=0.435
pd=3.58
as=0.435
ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1400 1370 0 1 {name=l74D sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1360 1400 0 0 {name=l74G sig_type=std_logic lab=BS}
C {devices/lab_pin.sym} 1400 1430 0 1 {name=l74S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1400 1400 0 1 {name=l74B sig_type=std_logic lab=VSS}
