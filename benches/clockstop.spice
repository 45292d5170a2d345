globoost clock-stop and EN-fall bench
.include spice/pump.spice
.include spice/globoost.spice

.param iload=60u
* 1 stops the clock, 0 drops EN instead, for the same 20 us
.param stop_clock=1

* supply through 0.5 Ohm, current read at the IP's pin
vsupply supply 0 {vdd}
rsupply supply vdd_meter 0.5
vmeter vdd_meter vdd_ip 0
vbench bench 0 {vdd}

* clock through a kit gate and clock buffer, 2 ns edges, held low from 4 us
* to 24 us when stop_clock is 1; the gate input moves while the clock is low
vclock clock_source 0 pulse(0 {vdd} 20n 2n 2n 48n 100n)
vrun run_source 0 pwl(0 {vdd} 4.08u {vdd} 4.082u {vdd * (1 - stop_clock)}
+ 24.08u {vdd * (1 - stop_clock)} 24.082u {vdd})
xgate clock_source run_source 0 0 bench bench clock_gated sky130_fd_sc_hd__and2_1
xclock clock_gated 0 0 bench bench clk sky130_fd_sc_hd__clkbuf_4

* enable after the logic has seen a few clocks, low from 4 us to 24 us when
* stop_clock is 0
venable enable_source 0 pwl(0 0 200n 0 202n {vdd} 4.08u {vdd} 4.082u {vdd * stop_clock}
+ 24.08u {vdd * stop_clock} 24.082u {vdd})
xenable enable_source 0 0 bench bench en sky130_fd_sc_hd__clkbuf_4

* reference through 10 kOhm, bias current with 100 MOhm across it
vreference reference_source 0 0.6
rreference reference_source vref 10k
ibias bench ibias 2u
rbias bench ibias 100meg

xdut vdd_ip 0 clk en vref ibias vout ready globoost
cready ready 0 5f

* rail decoupling and a load that draws iload above 0.5 V
cload vout 0 470p
vload vout load 0
bload load 0 i = {iload} * min(max(v(load) / 0.5, 0), 1)

* start on target, with the middle node near its working level and the
* bypass gates where a running pump leaves them
.ic v(vout)=3.9 v(xdut.xpump.xcore.out1)={(vdd + 3.9) / 2}
+ v(xdut.xpump.xcore.bg1)={(vdd + 3.9) / 2} v(xdut.xpump.xcore.bg2)=3.9

.control
set wr_singlescale
set wr_vecnames
save v(vdd_ip) i(vmeter) v(vout) i(vload) v(en) v(xdut.en2)
+ v(clk) v(xdut.byp) v(xdut.xpump.xcore.bg1) v(xdut.xpump.xcore.bg2)
+ v(xdut.xpump.xcore.out1)
+ v(xdut.xpump.xcore.xstage1_pa) v(xdut.xpump.xcore.xstage1_pb)
+ v(xdut.xpump.xcore.xstage1_ga) v(xdut.xpump.xcore.xstage1_gb)
+ v(xdut.xpump.xcore.xstage2_pa) v(xdut.xpump.xcore.xstage2_pb)
+ v(xdut.xpump.xcore.xstage2_ga) v(xdut.xpump.xcore.xstage2_gb)
+ v(xdut.xpump.xcore.auxa) v(xdut.xpump.xcore.auxb) v(xdut.xpump.bsa) v(xdut.xpump.bsb)
+ v(xdut.xpump.cka) v(xdut.xpump.ckb) v(xdut.xpump.pda) v(xdut.xpump.pdb)
* results every 0.5 ns, steps of at most 2 ns; 12 us after the clock resumes
tran 0.5n 36u 0 2n
linearize
let vdd = v(vdd_ip)
let idd = i(vmeter)
let iload = i(vload)
let en2 = v(xdut.en2)
let in1 = v(vdd_ip)
let out1 = v(xdut.xpump.xcore.out1)
let pa1 = v(xdut.xpump.xcore.xstage1_pa)
let pb1 = v(xdut.xpump.xcore.xstage1_pb)
let ga1 = v(xdut.xpump.xcore.xstage1_ga)
let gb1 = v(xdut.xpump.xcore.xstage1_gb)
let pa2 = v(xdut.xpump.xcore.xstage2_pa)
let pb2 = v(xdut.xpump.xcore.xstage2_pb)
let ga2 = v(xdut.xpump.xcore.xstage2_ga)
let gb2 = v(xdut.xpump.xcore.xstage2_gb)
let auxa = v(xdut.xpump.xcore.auxa)
let auxb = v(xdut.xpump.xcore.auxb)
let bsa = v(xdut.xpump.bsa)
let bsb = v(xdut.xpump.bsb)
let cka = v(xdut.xpump.cka)
let ckb = v(xdut.xpump.ckb)
let pda = v(xdut.xpump.pda)
let pdb = v(xdut.xpump.pdb)
let byp = v(xdut.byp)
let bg1 = v(xdut.xpump.xcore.bg1)
let bg2 = v(xdut.xpump.xcore.bg2)
wrdata clockstop.txt vdd idd v(vout) iload v(clk) byp bg1 bg2 v(en) en2 in1 out1 pa1 pb1 ga1 gb1 pa2 pb2 ga2 gb2 auxa auxb bsa bsb cka ckb pda pdb
.endc

.end
