.subckt nonoverlap CLK EN1 EN2 PH1 PH2 VDD VSS
XMP2 clkb CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0  sb=0 sd=0 mult=1 m=1
XMN1 clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0  sb=0 sd=0 mult=1 m=1
XMP6 cd1 clkb VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1  m=1
XMN5 cd1 clkb VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0  sd=0 mult=1 m=1
XMP8 cd2 cd1 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1  m=1
XMN7 cd2 cd1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0  sd=0 mult=1 m=1
XMP10 cd3 cd2 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1  m=1
XMN9 cd3 cd2 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0  sd=0 mult=1 m=1
XMP12 clkdb cd3 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0  mult=1 m=1
XMN11 clkdb cd3 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0  sb=0 sd=0 mult=1 m=1
XMP14 clkd clkdb VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0  sb=0 sd=0 mult=1 m=1
XMN13 clkd clkdb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0  sb=0 sd=0 mult=1 m=1
XMP4 clki clkb VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0  sb=0 sd=0 mult=1 m=1
XMN3 clki clkb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0  sb=0 sd=0 mult=1 m=1
XMP17 c1 clkb VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0  sb=0 sd=0 mult=1 m=1
XMN15 c1 clkb c1_n VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0  sb=0 sd=0 mult=1 m=1
XMN16 c1_n clkdb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0  sb=0 sd=0 mult=1 m=1
XMP18 c1 clkdb VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0  sb=0 sd=0 mult=1 m=1
XMP21 c2 clki VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0  sb=0 sd=0 mult=1 m=1
XMN19 c2 clki c2_n VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0  sb=0 sd=0 mult=1 m=1
XMN20 c2_n clkd VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0  sb=0 sd=0 mult=1 m=1
XMP22 c2 clkd VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0  sb=0 sd=0 mult=1 m=1
XMP24 en1b EN1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0  sb=0 sd=0 mult=1 m=1
XMN23 en1b EN1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0  sb=0 sd=0 mult=1 m=1
XMP29 ph1i_p2 fb2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0  sd=0 mult=1 m=1
XMP28 ph1i_p1 en1b ph1i_p2 VDD sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0  sb=0 sd=0 mult=1 m=1
XMP27 ph1i c1 ph1i_p1 VDD sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0  sd=0 mult=1 m=1
XMN30 ph1i c1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0  sb=0 sd=0 mult=1 m=1
XMN31 ph1i en1b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0  sb=0 sd=0 mult=1 m=1
XMN32 ph1i fb2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0  sb=0 sd=0 mult=1 m=1
XMP40 ph1b ph1i VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0  mult=1 m=1
XMN39 ph1b ph1i VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0  sb=0 sd=0 mult=1 m=1
XMP42 PH1 ph1b VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0  sd=0 mult=1 m=1
XMN41 PH1 ph1b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0  mult=1 m=1
XMP44 fd1_1 PH1 VDD VDD sky130_fd_pr__pfet_01v8 L=2.4 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0  sd=0 mult=1 m=1
XMN43 fd1_1 PH1 VSS VSS sky130_fd_pr__nfet_01v8 L=2.4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0  sb=0 sd=0 mult=1 m=1
XMP46 fb1 fd1_1 VDD VDD sky130_fd_pr__pfet_01v8 L=2.4 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0  sd=0 mult=1 m=1
XMN45 fb1 fd1_1 VSS VSS sky130_fd_pr__nfet_01v8 L=2.4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0  sb=0 sd=0 mult=1 m=1
XMP26 en2b EN2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0  sb=0 sd=0 mult=1 m=1
XMN25 en2b EN2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0  sb=0 sd=0 mult=1 m=1
XMP35 ph2i_p2 fb1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0  sd=0 mult=1 m=1
XMP34 ph2i_p1 en2b ph2i_p2 VDD sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0  sb=0 sd=0 mult=1 m=1
XMP33 ph2i c2 ph2i_p1 VDD sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0  sd=0 mult=1 m=1
XMN36 ph2i c2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0  sb=0 sd=0 mult=1 m=1
XMN37 ph2i en2b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0  sb=0 sd=0 mult=1 m=1
XMN38 ph2i fb1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0  sb=0 sd=0 mult=1 m=1
XMP48 ph2b ph2i VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0  mult=1 m=1
XMN47 ph2b ph2i VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0  sb=0 sd=0 mult=1 m=1
XMP50 PH2 ph2b VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0  sd=0 mult=1 m=1
XMN49 PH2 ph2b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0  mult=1 m=1
XMP52 fd2_1 PH2 VDD VDD sky130_fd_pr__pfet_01v8 L=2.4 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0  sd=0 mult=1 m=1
XMN51 fd2_1 PH2 VSS VSS sky130_fd_pr__nfet_01v8 L=2.4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0  sb=0 sd=0 mult=1 m=1
XMP54 fb2 fd2_1 VDD VDD sky130_fd_pr__pfet_01v8 L=2.4 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0  sd=0 mult=1 m=1
XMN53 fb2 fd2_1 VSS VSS sky130_fd_pr__nfet_01v8 L=2.4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0  sb=0 sd=0 mult=1 m=1
CW1 CLK VSS 2f m=1
CW2 clkb VSS 5f m=1
CW3 clki VSS 2f m=1
CW4 cd1 VSS 2f m=1
CW5 cd2 VSS 2f m=1
CW6 cd3 VSS 2f m=1
CW7 clkdb VSS 2f m=1
CW8 clkd VSS 2f m=1
CW9 c1 VSS 5f m=1
CW10 c2 VSS 5f m=1
CW11 EN1 VSS 2f m=1
CW12 EN2 VSS 2f m=1
CW13 en1b VSS 2f m=1
CW14 en2b VSS 2f m=1
CW15 ph1i VSS 2f m=1
CW16 ph1b VSS 2f m=1
CW17 fd1_1 VSS 2f m=1
CW18 ph2i VSS 2f m=1
CW19 ph2b VSS 2f m=1
CW20 fd2_1 VSS 2f m=1
CW21 fb1 VSS 5f m=1
CW22 fb2 VSS 5f m=1
CW23 PH1 VSS 10f m=1
CW24 PH2 VSS 10f m=1
.ends
