globoost phase sweep bench
.include spice/pump.spice

.param cmpfall=1u

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd_ip 0.5
vbench bench 0 {vdd}

* clock, enable and comparator output through kit cells, 2 ns edges
vclock clock_source 0 pulse(0 {vdd} 20n 2n 2n 48n 100n)
xclock clock_source 0 0 bench bench clk sky130_fd_sc_hd__clkbuf_4
venable enable_source 0 pwl(0 0 200n 0 202n {vdd})
xenable enable_source 0 0 bench bench en sky130_fd_sc_hd__clkbuf_4
vcompare compare_source 0 pwl(0 0 {cmpfall} 0 {cmpfall + 2n} {vdd})
xcompare compare_source 0 0 bench bench cmp sky130_fd_sc_hd__inv_2

* bias current with 100 MOhm across it
ibias bench ibias 2u
rbias bench ibias 100meg
xbias ibias nbias vdd_ip 0 bias

* logic and pump on a rail held near target
xctrl clk en cmp en1 en2 bypass ready vdd_ip 0 ctrl
xpump vdd_ip 0 clk en1 en2 bypass nbias vout pump
cload vout 0 470p
.ic v(vout)=3.9 v(xpump.xcore.out1)={(vdd + 3.9) / 2}
+ v(xpump.xcore.bg1)={(vdd + 3.9) / 2} v(xpump.xcore.bg2)=3.9

* One fall of CMP a run: make phases sweeps cmpfall across one clock cycle,
* because the event-driven logic can't be run again after a reset
.control
set wr_singlescale
set wr_vecnames
save v(vdd_ip) v(xpump.ph1) v(xpump.ph2) v(xpump.pda) v(xpump.pdb)
tran 0.1n 1.4u
linearize
let vdd = v(vdd_ip)
let ph1 = v(xpump.ph1)
let ph2 = v(xpump.ph2)
let pda = v(xpump.pda)
let pdb = v(xpump.pdb)
wrdata phases_0 vdd ph1 ph2 pda pdb
.endc

.end
