globoost startup bench
.include spice/pump.spice
.include spice/globoost.spice

* power-up: every supply rises from 0 V in 100 ns with EN low and no initial
* condition, and EN rises powerup_wait after the ramp; the run goes on for
* after_enable, and the final level is read over its last 10 us
.param iload=60u
* 15 us, the least wait that the IP states: the clock drivers' bias nodes take
* about 12 us at ss_cold, and the start-up stress at ss_hot holds from about 9 us
.param powerup_wait=15u
* settling of about 11 us at most, then the 10 us of the final level
.param after_enable=24u
* read in braces, so that signoff sim --at can sweep both
.param wait_after_ramp = {powerup_wait}
.param run_after_enable = {after_enable}
.param enable_time = {100n + wait_after_ramp}
.param tstop = {enable_time + run_after_enable}
.csparam tstop = {tstop}

* supply through 0.5 Ohm, current read at the IP's pin
vsupply supply 0 pwl(0 0 100n {vdd})
rsupply supply vdd_meter 0.5
vmeter vdd_meter vdd_ip 0
vbench bench 0 pwl(0 0 100n {vdd})

* clock through a kit clock buffer, 2 ns edges
vclock clock_source 0 pulse(0 {vdd} 20n 2n 2n 48n 100n)
xclock clock_source 0 0 bench bench clk sky130_fd_sc_hd__clkbuf_4

venable enable_source 0 pwl(0 0 {enable_time} 0 {enable_time + 2n} {vdd})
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

.control
set wr_singlescale
set wr_vecnames
save v(vdd_ip) i(vmeter) v(vout) i(vload) v(en) v(xdut.en2)
+ v(xdut.xpump.xcore.out1)
+ v(xdut.xpump.xcore.xstage1_pa) v(xdut.xpump.xcore.xstage1_pb)
+ v(xdut.xpump.xcore.xstage1_ga) v(xdut.xpump.xcore.xstage1_gb)
+ v(xdut.xpump.xcore.xstage2_pa) v(xdut.xpump.xcore.xstage2_pb)
+ v(xdut.xpump.xcore.xstage2_ga) v(xdut.xpump.xcore.xstage2_gb)
* results every 0.5 ns, steps of at most 2 ns
tran 0.5n $&tstop 0 2n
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
wrdata startup.txt vdd idd v(vout) iload v(en) en2 in1 out1 pa1 pb1 ga1 gb1 pa2 pb2 ga2 gb2
.endc

.end
