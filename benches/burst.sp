* BUCOR in two bursts of its mode controller, fast through a kit buffer, at three input levels
.include cells/bucor.spice
.include benches/trim_pins.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param ibias=1u

* KLU factors the matrix of three buffers faster than the default solver, to within rounding.
.option klu

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* CONTROLLER INPUTS
* Each 50 ns cycle costs about 25 time steps of the three buffers, so the record is kept short.
* The first burst comes during the low-power count after reset, and each burst is followed by
* that count and about 0.3 us of ready in low power.
vclk clksrc 0 pulse(0 {vdd} 25n 1n 1n 24n 50n)
vrst rstsrc 0 pwl(0 0 100n 0 101n {vdd})
vreq reqsrc 0 pwl(0 0 0.4u 0 0.401u {vdd} 3.4u {vdd} 3.401u 0 7.4u 0 7.401u {vdd} 10.4u {vdd} 10.401u 0)

* Both thresholds sit at VDD/2, because an input between them reads as X and the 0, X, 1 of a
* clock edge then counts as two posedges.
abridge [clksrc rstsrc reqsrc] [clk rst_n burst_req] tovlog
.model tovlog adc_bridge(in_low={vdd/2} in_high={vdd/2})

* CONTROLLER
actrl [clk rst_n burst_req] [fast_d ready_d] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/bucor_ctrl.vvp"]
* An unknown output reads as 0, which holds the buffers in low power at the operating point.
aout [fast_d ready_d] [fastctl ready] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vdd} out_undef=0)

* MODE DRIVER
xdrv fastctl vss vss vdd vdd fast sky130_fd_sc_hd__buf_2

* BUFFERS
iib0 vdd ibias0 {ibias}
rib0 vdd ibias0 100Meg
vin0 insrc0 0 0.1
rin0 insrc0 inp0 1k
xdut0 inp0 out0 out0 fast ibias0
+ ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 cap0 cap1 cap2 cap3 cap4 offset_fast0 offset_fast1 offset_fast2
+ offset_fast3 offset_fast4 offset_fast5 offset_fast6 offset_lp0 offset_lp1 offset_lp2 offset_lp3 offset_lp4
+ offset_lp5 offset_lp6 vdd vss bucor
cl0 out0 0 2p

iib1 vdd ibias1 {ibias}
rib1 vdd ibias1 100Meg
vin1 insrc1 0 {vdd/2}
rin1 insrc1 inp1 1k
xdut1 inp1 out1 out1 fast ibias1
+ ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 cap0 cap1 cap2 cap3 cap4 offset_fast0 offset_fast1 offset_fast2
+ offset_fast3 offset_fast4 offset_fast5 offset_fast6 offset_lp0 offset_lp1 offset_lp2 offset_lp3 offset_lp4
+ offset_lp5 offset_lp6 vdd vss bucor
cl1 out1 0 2p

iib2 vdd ibias2 {ibias}
rib2 vdd ibias2 100Meg
vin2 insrc2 0 {vdd-0.1}
rin2 insrc2 inp2 1k
xdut2 inp2 out2 out2 fast ibias2
+ ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 cap0 cap1 cap2 cap3 cap4 offset_fast0 offset_fast1 offset_fast2
+ offset_fast3 offset_fast4 offset_fast5 offset_fast6 offset_lp0 offset_lp1 offset_lp2 offset_lp3 offset_lp4
+ offset_lp5 offset_lp6 vdd vss bucor
cl2 out2 0 2p

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(fast) v(ready) v(inp0) v(out0) v(inp1) v(out1) v(inp2) v(out2)
tran 10n 14.4u 0 50n
wrdata burst.txt v(vdd) v(fast) v(ready) v(inp0) v(out0) v(inp1) v(out1) v(inp2) v(out2)
.endc
.end
