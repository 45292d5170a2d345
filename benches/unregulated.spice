globoost open-loop bench
.include spice/pump.spice

* supply through 0.5 Ohm
vsupply supply 0 {vdd}
rsupply supply vdd_ip 0.5
vbench bench 0 {vdd}

* clock through a kit clock buffer, 2 ns edges
vclock clock_source 0 pulse(0 {vdd} 20n 2n 2n 48n 100n)
xclock clock_source 0 0 bench bench clk sky130_fd_sc_hd__clkbuf_4

* both phases enabled by a kit tie cell
xtie 0 0 bench bench enable tie_low sky130_fd_sc_hd__conb_1

* bias current with 100 MOhm across it
ibias bench ibias 2u
rbias bench ibias 100meg
xbias ibias nbias vdd_ip 0 bias

* from rest into 47 pF, no load
xdut vdd_ip 0 clk enable enable tie_low nbias vout pump
cload vout 0 47p

.control
set wr_singlescale
set wr_vecnames
save v(vdd_ip) v(vout)
tran 0.5n 10u 0 2n
linearize
let vdd = v(vdd_ip)
wrdata unregulated.txt vdd v(vout)
.endc

.end
