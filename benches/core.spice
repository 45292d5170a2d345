globoost pump core bench, open loop

* Kit clock buffers stand in for the clock drivers. Each half period of the
* 10 MHz clock: CK and BS fall, PD rises 2 ns later (AUX to 0), PD falls at
* 43 ns (AUX to VDD), CK rises at 45 ns and BS at 51 ns, once CK is past
* mid-rail (AUX to 2VDD). Phase B runs 50 ns later, so each CK falls only
* after the other has risen past mid-rail.
.param period=100n edge=2n
.param ck_fall=5n pd_rise=7n pd_fall=43n ck_rise=45n bs_rise=51n

* supply through 0.5 Ohm
vsupply supply 0 {vdd}
rsupply supply vdd_ip 0.5
vbench bench 0 {vdd}

* phase A sources, 2 ns edges
vcka cka_source 0 pulse({vdd} 0 {ck_fall} {edge} {edge} {ck_rise - ck_fall - edge} {period})
vbsa bsa_source 0 pulse({vdd} 0 {ck_fall} {edge} {edge} {bs_rise - ck_fall - edge} {period})
vpda pda_source 0 pulse(0 {vdd} {pd_rise} {edge} {edge} {pd_fall - pd_rise - edge} {period})

* phase B sources, half a period later
vckb ckb_source 0 pulse({vdd} 0 {ck_fall + period / 2} {edge} {edge} {ck_rise - ck_fall - edge} {period})
vbsb bsb_source 0 pulse({vdd} 0 {ck_fall + period / 2} {edge} {edge} {bs_rise - ck_fall - edge} {period})
vpdb pdb_source 0 pulse(0 {vdd} {pd_rise + period / 2} {edge} {edge} {pd_fall - pd_rise - edge} {period})

* buffers sized to their loads: the pump arrays, the bootstrap arrays, the
* level-shifter gates
xbuffer_cka cka_source 0 0 bench bench cka sky130_fd_sc_hd__clkbuf_16
xbuffer_ckb ckb_source 0 0 bench bench ckb sky130_fd_sc_hd__clkbuf_16
xbuffer_bsa bsa_source 0 0 bench bench bsa sky130_fd_sc_hd__clkbuf_4
xbuffer_bsb bsb_source 0 0 bench bench bsb sky130_fd_sc_hd__clkbuf_4
xbuffer_pda pda_source 0 0 bench bench pda sky130_fd_sc_hd__clkbuf_1
xbuffer_pdb pdb_source 0 0 bench bench pdb sky130_fd_sc_hd__clkbuf_1

* bypass off, sink biased as in the IP by a 2 uA diode
xtie 0 0 bench bench nc_high tie_low sky130_fd_sc_hd__conb_1
ibias bench nbias 2u
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* from rest into 47 pF, no load
xdut vdd_ip 0 cka ckb bsa bsb pda pdb tie_low nbias vout pumpcore
cload vout 0 47p

.control
set wr_singlescale
set wr_vecnames
save v(vdd_ip) v(vout)
tran 0.5n 10u 0 2n
linearize
let vdd = v(vdd_ip)
wrdata core.txt vdd v(vout)
.endc

.end
