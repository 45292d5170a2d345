globoost regulation bench
.include spice/pump.spice
.include spice/globoost.spice

* two or more burst starts after the first 2 us: at 60 uA a burst starts
* every 0.6 to 0.8 us, so 12 us hold a dozen; with no load one period lasts
* up to 22 us and the first burst after enable is not yet periodic, so the
* run needs two more burst starts
.param iload=0
.param tstop = {iload > 1e-6 ? 12u : 60u}
.csparam tstop = {tstop}

* supply through 0.5 Ohm, current read at the IP's pin
vsupply supply 0 {vdd}
rsupply supply vdd_meter 0.5
vmeter vdd_meter vdd_ip 0
vbench bench 0 {vdd}

* clock through a kit clock buffer, 2 ns edges
vclock clock_source 0 pulse(0 {vdd} 20n 2n 2n 48n 100n)
xclock clock_source 0 0 bench bench clk sky130_fd_sc_hd__clkbuf_4

* enable after the logic has seen a few clocks
venable enable_source 0 pwl(0 0 200n 0 202n {vdd})
xenable enable_source 0 0 bench bench en sky130_fd_sc_hd__clkbuf_4

* Reference through 10 kOhm, bias current with 100 MOhm across it. The bias
* current is drawn through the metered supply, because the chip's supply pays
* for it, so idd and the efficiency count it.
vreference reference_source 0 0.6
rreference reference_source vref 10k
ibias vdd_ip ibias 2u
rbias vdd_ip ibias 100meg

xdut vdd_ip 0 clk en vref ibias vout ready globoost
cready ready 0 5f

* rail decoupling and a load that draws iload above 0.5 V
cload vout 0 470p
vload vout load 0
bload load 0 i = {iload} * min(max(v(load) / 0.5, 0), 1)

* supply charge, supply energy and load energy, integrated by the simulator
* itself so that their rates over a window do not depend on the time step
* (1 nF each, 1 V = 1 nC or 1 nJ; the 1e15 Ohm resistors only give a DC path)
fcharge 0 charge_in vmeter 1
ccharge charge_in 0 1n
rcharge charge_in 0 1e15
benergy_in 0 energy_in i = v(vdd_ip) * i(vmeter)
cenergy_in energy_in 0 1n
renergy_in energy_in 0 1e15
benergy_out 0 energy_out i = v(vout) * i(vload)
cenergy_out energy_out 0 1n
renergy_out energy_out 0 1e15

* start on target, with the middle node near its working level and the
* bypass gates where a running pump leaves them
.ic v(vout)=3.9 v(xdut.xpump.xcore.out1)={(vdd + 3.9) / 2}
+ v(xdut.xpump.xcore.bg1)={(vdd + 3.9) / 2} v(xdut.xpump.xcore.bg2)=3.9
+ v(charge_in)=0 v(energy_in)=0 v(energy_out)=0

.control
set wr_singlescale
set wr_vecnames
save v(vdd_ip) i(vmeter) v(vout) i(vload) v(en) v(xdut.en2)
+ v(charge_in) v(energy_in) v(energy_out)
+ v(xdut.xpump.xcore.out1)
+ v(xdut.xpump.xcore.xstage1_pa) v(xdut.xpump.xcore.xstage1_pb)
+ v(xdut.xpump.xcore.xstage1_ga) v(xdut.xpump.xcore.xstage1_gb)
+ v(xdut.xpump.xcore.xstage2_pa) v(xdut.xpump.xcore.xstage2_pb)
+ v(xdut.xpump.xcore.xstage2_ga) v(xdut.xpump.xcore.xstage2_gb)
+ v(xdut.xpump.xcore.auxa) v(xdut.xpump.xcore.auxb) v(xdut.xpump.bsa) v(xdut.xpump.bsb)
+ v(xdut.xpump.cka) v(xdut.xpump.ckb) v(xdut.xpump.pda) v(xdut.xpump.pdb)
* results every 0.5 ns, steps of at most 2 ns between the clock edges
tran 0.5n $&tstop 0 2n
linearize
let vdd = v(vdd_ip)
let idd = i(vmeter)
let iload = i(vload)
let supply_charge = v(charge_in) * 1n
let supply_energy = v(energy_in) * 1n
let load_energy = v(energy_out) * 1n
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
wrdata regulation.txt vdd idd v(vout) iload supply_charge supply_energy load_energy v(en) en2 in1 out1 pa1 pb1 ga1 gb1 pa2 pb2 ga2 gb2 auxa auxb bsa bsb cka ckb pda pdb
.endc

.end
