.subckt clkdriver PH NBIAS CKX CK BS PD VDD VSS
XMP2 phb PH VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0  sd=0 mult=1 m=1
XMN1 phb PH VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0  sd=0 mult=1 m=1
XMP4 phd1 phb VDD VDD sky130_fd_pr__pfet_01v8 L=2.6 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0  sd=0 mult=1 m=1
XMN3 phd1 phb VSS VSS sky130_fd_pr__nfet_01v8 L=2.6 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0  sb=0 sd=0 mult=1 m=1
XMP6 phd2 phd1 VDD VDD sky130_fd_pr__pfet_01v8 L=2.6 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0  sd=0 mult=1 m=1
XMN5 phd2 phd1 VSS VSS sky130_fd_pr__nfet_01v8 L=2.6 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0  sb=0 sd=0 mult=1 m=1
XMP9 pub phb VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0  mult=1 m=1
XMN7 pub phb pub_n VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0  mult=1 m=1
XMN8 pub_n phd2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0  mult=1 m=1
XMP10 pub phd2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0  mult=1 m=1
XMPSX ckxl CKX VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0  mult=1 m=1
XMNSX1 ckxl CKX ckxs VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0  sb=0 sd=0 mult=1 m=1
XMNSX2 ckxs CKX VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0  sb=0 sd=0 mult=1 m=1
XMP15 ckxh ckxl VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0  sb=0 sd=0 mult=1 m=1
XMN14 ckxh ckxl VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0  sb=0 sd=0 mult=1 m=1
XMP17 dnb_p dn VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0  sb=0 sd=0 mult=1 m=1
XMP16 dnb ckxh dnb_p VDD sky130_fd_pr__pfet_01v8 L=0.18 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0  sb=0 sd=0 mult=1 m=1
XMN18 dnb ckxh VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0  sb=0 sd=0 mult=1 m=1
XMN19 dnb dn VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0  sb=0 sd=0 mult=1 m=1
XMP21 dn_p dnb VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0  sd=0 mult=1 m=1
XMP20 dn phb dn_p VDD sky130_fd_pr__pfet_01v8 L=0.18 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0  sd=0 mult=1 m=1
XMN22 dn phb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0  sd=0 mult=1 m=1
XMN23 dn dnb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0  sd=0 mult=1 m=1
XMPMIR xp pb VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0  mult=345 m=345
XMPSW CK pub xp VDD sky130_fd_pr__pfet_01v8 L=0.18 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0  mult=6 m=6
XMNSW CK dn xn VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0  mult=2 m=2
XMNMIR xn nbh VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0  mult=172 m=172
XMP47 ckl CK VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0  sb=0 sd=0 mult=1 m=1
XMN46 ckl CK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0  sb=0 sd=0 mult=1 m=1
XMP49 ckh ckl VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0  sb=0 sd=0 mult=1 m=1
XMN48 ckh ckl VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0  sb=0 sd=0 mult=1 m=1
XMP51 puon pub VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0  sb=0 sd=0 mult=1 m=1
XMN50 puon pub VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0  sb=0 sd=0 mult=1 m=1
XMP54 bsset ckh VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0  sb=0 sd=0 mult=1 m=1
XMN52 bsset ckh bsset_n VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452  sa=0 sb=0 sd=0 mult=1 m=1
XMN53 bsset_n puon VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452  sa=0 sb=0 sd=0 mult=1 m=1
XMP55 bsset puon VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0  sb=0 sd=0 mult=1 m=1
XMP57 bsclr dn VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0  sb=0 sd=0 mult=1 m=1
XMN56 bsclr dn VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0  sb=0 sd=0 mult=1 m=1
XMP60 bs1 bsset VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0  sb=0 sd=0 mult=1 m=1
XMN58 bs1 bsset bs1_n VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452  sa=0 sb=0 sd=0 mult=1 m=1
XMN59 bs1_n bsq VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0  sb=0 sd=0 mult=1 m=1
XMP61 bs1 bsq VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0  sb=0 sd=0 mult=1 m=1
XMP64 bsq bs1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0  sb=0 sd=0 mult=1 m=1
XMN62 bsq bs1 bsq_n VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0  sb=0 sd=0 mult=1 m=1
XMN63 bsq_n bsclr VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452  sa=0 sb=0 sd=0 mult=1 m=1
XMP65 bsq bsclr VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0  sb=0 sd=0 mult=1 m=1
XMP73 bs1b bs1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0  mult=1 m=1
XMN72 bs1b bs1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0  sb=0 sd=0 mult=1 m=1
XMP75 bs1d bs1b VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286 sa=0  sb=0 sd=0 mult=1 m=1
XMN74 bs1d bs1b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0  sb=0 sd=0 mult=1 m=1
XMP77 bs2 bs1d VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=7.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 nrd=0.03867 nrs=0.03867 sa=0  sb=0 sd=0 mult=1 m=1
XMN76 bs2 bs1d VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0  sd=0 mult=1 m=1
XMP79 BS bs2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0.01933 nrs=0.01933 sa=0 sb=0  sd=0 mult=2 m=2
XMN78 BS bs2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0  sd=0 mult=2 m=2
XMP81 PD_p BS VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0  sd=0 mult=1 m=1
XMP80 PD phb PD_p VDD sky130_fd_pr__pfet_01v8 L=0.18 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0  sd=0 mult=1 m=1
XMN82 PD phb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0  sd=0 mult=1 m=1
XMN83 PD BS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0  sd=0 mult=1 m=1
XMPPD1 pd1 pb VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0  mult=1 m=1
XMPPD2 pd2 pb pd1 VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0  mult=1 m=1
XMPPD3 pb pb pd2 VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0  mult=1 m=1
XMNREF1 pb NBIAS rs1 VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0  mult=1 m=1
XMNREF2 rs1 NBIAS rs2 VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0  sd=0 mult=1 m=1
XMNREF3 rs2 NBIAS rs3 VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0  sd=0 mult=1 m=1
XMNREF4 rs3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0  sd=0 mult=1 m=1
XMPPC1 pc1 pb VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0  mult=1 m=1
XMPPC2 pc2 pb pc1 VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0  mult=1 m=1
XMPPC3 nbh pb pc2 VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0  mult=1 m=1
XMND1 nbh nbh nd1 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0  mult=1 m=1
XMND2 nd1 nbh nd2 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0  mult=1 m=1
XMND3 nd2 nbh nd3 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0  mult=1 m=1
XMND4 nd3 nbh nd4 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0  mult=1 m=1
XMND5 nd4 nbh nd5 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0  mult=1 m=1
XMND6 nd5 nbh VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0  mult=1 m=1
XMPCAP VDD pb VDD VDD sky130_fd_pr__pfet_01v8 L=5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0  mult=32 m=32
XMNCAP VSS nbh VSS VSS sky130_fd_pr__nfet_01v8 L=5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0  mult=24 m=24
XMPC_BS1 VDD bs1 VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0  mult=1 m=1
XMNC_BS1 VSS bs1 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0  mult=1 m=1
XMPC_BSQ VDD bsq VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0  mult=1 m=1
XMNC_BSQ VSS bsq VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0  mult=1 m=1
XMPC_DNB VDD dnb VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0  mult=1 m=1
XMNC_DNB VSS dnb VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0  mult=1 m=1
CW1 PH VSS 2f m=1
CW2 phb VSS 5f m=1
CW3 phd1 VSS 2f m=1
CW4 phd2 VSS 2f m=1
CW5 pub VSS 5f m=1
CW6 CKX VSS 2f m=1
CW7 ckxl VSS 2f m=1
CW8 ckxh VSS 2f m=1
CW9 dnb VSS 2f m=1
CW10 dn VSS 5f m=1
CW11 NBIAS VSS 2f m=1
CW12 pb VSS 5f m=1
CW13 nbh VSS 5f m=1
CW14 ckl VSS 2f m=1
CW15 ckh VSS 2f m=1
CW16 puon VSS 2f m=1
CW17 bsset VSS 2f m=1
CW18 bsclr VSS 2f m=1
CW19 bs1 VSS 2f m=1
CW20 bsq VSS 2f m=1
CW21 bs1b VSS 2f m=1
CW22 bs1d VSS 2f m=1
CW23 bs2 VSS 2f m=1
CW24 CK VSS 15f m=1
CW25 BS VSS 10f m=1
CW26 PD VSS 10f m=1
.ends
