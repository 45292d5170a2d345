globoost startup bench with vertical PNPs at the worst junctions
.include spice/pump.spice
.include spice/globoost.spice

.param iload=60u

* supply through 0.5 Ohm, current read at the IP's pin
vsupply supply 0 {vdd}
rsupply supply vdd_meter 0.5
vmeter vdd_meter vdd_ip 0
vbench bench 0 {vdd}

* clock through a kit clock buffer, 2 ns edges
vclock clock_source 0 pulse(0 {vdd} 20n 2n 2n 48n 100n)
xclock clock_source 0 0 bench bench clk sky130_fd_sc_hd__clkbuf_4

* enable at 1 us with the rail at rest
venable enable_source 0 pwl(0 0 1u 0 1.002u {vdd})
xenable enable_source 0 0 bench bench en sky130_fd_sc_hd__clkbuf_4

* reference through 10 kOhm, bias current with 100 MOhm across it
vreference reference_source 0 0.6
rreference reference_source vref 10k
ibias bench ibias 2u
rbias bench ibias 100meg

xdut vdd_ip 0 clk en vref ibias vout ready globoost
cready ready 0 5f

* Vertical PNPs at the two junctions with the largest forward bias in the
* startup bench at ss_cold: the restore drain of stage 2 over its well on PA
* (0.46 um2 emitter against 0.12 um2 of drain, so about four times the real
* current), and the stage-1 pump node PB over the stage well (11.6 um2, the
* drains of MIB and MOB). Collectors go to the substrate through meters.
xpnp_gate substrate_gate xdut.xpump.xcore.xstage2_pa xdut.xpump.xcore.xstage2_ga sky130_fd_pr__pnp_05v5_W0p68L0p68
vsubstrate_gate substrate_gate 0 0
xpnp_pump substrate_pump xdut.xpump.xcore.out1 xdut.xpump.xcore.xstage1_pb sky130_fd_pr__pnp_05v5_W3p40L3p40
vsubstrate_pump substrate_pump 0 0

* rail decoupling and a load that draws iload above 0.5 V
cload vout 0 470p
vload vout load 0
bload load 0 i = {iload} * min(max(v(load) / 0.5, 0), 1)

.control
set wr_singlescale
set wr_vecnames
save v(vdd_ip) i(vmeter) v(vout) i(vload) v(en) v(xdut.en2) i(vsubstrate_gate) i(vsubstrate_pump)
+ v(xdut.xpump.xcore.out1)
+ v(xdut.xpump.xcore.xstage1_pa) v(xdut.xpump.xcore.xstage1_pb)
+ v(xdut.xpump.xcore.xstage1_ga) v(xdut.xpump.xcore.xstage1_gb)
+ v(xdut.xpump.xcore.xstage2_pa) v(xdut.xpump.xcore.xstage2_pb)
+ v(xdut.xpump.xcore.xstage2_ga) v(xdut.xpump.xcore.xstage2_gb)
tran 0.5n 35u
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
let isub_gate = i(vsubstrate_gate)
let isub_pump = i(vsubstrate_pump)
wrdata substrate.txt vdd idd v(vout) iload v(en) en2 in1 out1 pa1 pb1 ga1 gb1 pa2 pb2 ga2 gb2 isub_gate isub_pump
.endc

.end
