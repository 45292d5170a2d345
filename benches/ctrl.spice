globoost control logic bench

* supply through 0.5 Ohm
vsupply supply 0 {vdd}
rsupply supply vdd_ip 0.5
vbench bench 0 {vdd}

* clock and enable as in the regulation bench, 2 ns edges through kit clock buffers
vclock clock_source 0 pulse(0 {vdd} 20n 2n 2n 48n 100n)
xclock clock_source 0 0 bench bench clk sky130_fd_sc_hd__clkbuf_4
venable enable_source 0 pwl(0 0 200n 0 202n {vdd} 3080n {vdd} 3082n 0 3400n 0 3402n {vdd})
xenable enable_source 0 0 bench bench en sky130_fd_sc_hd__clkbuf_4

* Comparator pattern, moved 25 ns after each rising clock edge so that every
* sample is unambiguous: bursts of 4, 1, 2, 1 and 3 cycles, skips of 1, 3 and
* 6 cycles, held high through EN low, and low at the first sample after EN
* rises again.
vcompare compare_source 0 pwl(0 {vdd}
+ 745n {vdd} 747n 0 845n 0 847n {vdd} 945n {vdd} 947n 0
+ 1245n 0 1247n {vdd} 1445n {vdd} 1447n 0 1545n 0 1547n {vdd}
+ 1645n {vdd} 1647n 0 1745n 0 1747n {vdd} 2045n {vdd} 2047n 0
+ 2645n 0 2647n {vdd} 2745n {vdd} 2747n 0 2845n 0 2847n {vdd}
+ 3545n {vdd} 3547n 0 3645n 0 3647n {vdd} 3845n {vdd} 3847n 0)
xcompare compare_source 0 0 bench bench cmp sky130_fd_sc_hd__clkbuf_1

* routed logic as extracted from its layout, with kit inverters for the clock
* and enable inputs of the phase generator
xctrl clk en cmp en1 en2 byp ready vdd_ip 0 globoost_ctrl
xclock_load clk 0 0 vdd_ip vdd_ip clock_load_n sky130_fd_sc_hd__inv_1
xen1_load en1 0 0 vdd_ip vdd_ip en1_load_n sky130_fd_sc_hd__inv_1
xen2_load en2 0 0 vdd_ip vdd_ip en2_load_n sky130_fd_sc_hd__inv_1
cready ready 0 5f

* BYP drives the bypass gate inverter of each pump stage, here with its pull-up on a 3.9 V rail
vrail rail 0 3.9
xbypass_up1 bypass_n1 byp rail rail sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbypass_down1 bypass_n1 byp 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbypass_up2 bypass_n2 byp rail rail sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbypass_down2 bypass_n2 byp 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tight truncation error for the kit flops
.options trtol=1

.control
set wr_singlescale
set wr_vecnames
save v(vdd_ip) v(clk) v(en) v(cmp) v(en1) v(en2) v(byp) v(ready)
* Let the step grow to 2 ns as in the regulation and startup benches. A kit
* latch passed by a clock edge in one such step can settle in the wrong state
* unless the truncation error is held tight (trtol=1).
tran 0.1n 4.1u 0 2n
linearize
let vdd = v(vdd_ip)
wrdata ctrl.txt vdd v(clk) v(en) v(cmp) v(en1) v(en2) v(byp) v(ready)
.endc

.end
