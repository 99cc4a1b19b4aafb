* BUCOR start-up, VDD ramped from 0 in 100 us at three input levels, then 500 us for the dividers to settle
.include cells/bucor.spice
.include benches/trim_pins.inc
.param fast=1 ibias=1u

* SUPPLIES AND BIAS
* The reference current ramps with the supply, as a bias generator on the same rail would.
vdd vdd 0 pwl(0 0 100u {vdd})
vss vss 0 0
vfast fastsrc 0 pwl(0 0 100u {fast*vdd})
rfast fastsrc fast 1k

* BUFFERS
iib0 vdd ibias0 pwl(0 0 100u {ibias})
rib0 vdd ibias0 100Meg
vin0 insrc0 0 0.1
rin0 insrc0 inp0 1k
xdut0 inp0 out0 out0 fast ibias0
+ ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 cap0 cap1 cap2 cap3 cap4 offset_fast0 offset_fast1 offset_fast2
+ offset_fast3 offset_fast4 offset_fast5 offset_fast6 offset_lp0 offset_lp1 offset_lp2 offset_lp3 offset_lp4
+ offset_lp5 offset_lp6 vdd vss bucor
cl0 out0 0 2p

iib1 vdd ibias1 pwl(0 0 100u {ibias})
rib1 vdd ibias1 100Meg
vin1 insrc1 0 {vdd/2}
rin1 insrc1 inp1 1k
xdut1 inp1 out1 out1 fast ibias1
+ ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 cap0 cap1 cap2 cap3 cap4 offset_fast0 offset_fast1 offset_fast2
+ offset_fast3 offset_fast4 offset_fast5 offset_fast6 offset_lp0 offset_lp1 offset_lp2 offset_lp3 offset_lp4
+ offset_lp5 offset_lp6 vdd vss bucor
cl1 out1 0 2p

iib2 vdd ibias2 pwl(0 0 100u {ibias})
rib2 vdd ibias2 100Meg
vin2 insrc2 0 {vdd-0.1}
rin2 insrc2 inp2 1k
xdut2 inp2 out2 out2 fast ibias2
+ ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 cap0 cap1 cap2 cap3 cap4 offset_fast0 offset_fast1 offset_fast2
+ offset_fast3 offset_fast4 offset_fast5 offset_fast6 offset_lp0 offset_lp1 offset_lp2 offset_lp3 offset_lp4
+ offset_lp5 offset_lp6 vdd vss bucor
cl2 out2 0 2p

* PROBES
evcs0 vcs0 0 xdut0.xcore.vcs 0 1
evcsref0 vcsref0 0 xdut0.xcore.vcs_ref 0 1
evcs1 vcs1 0 xdut1.xcore.vcs 0 1
evcsref1 vcsref1 0 xdut1.xcore.vcs_ref 0 1
evcs2 vcs2 0 xdut2.xcore.vcs 0 1
evcsref2 vcsref2 0 xdut2.xcore.vcs_ref 0 1

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(inp0) v(out0) v(vcs0) v(vcsref0) v(inp1) v(out1) v(vcs1) v(vcsref1) v(inp2) v(out2) v(vcs2) v(vcsref2)
tran 50n 600u 0 200n
wrdata startup.txt v(vdd) v(inp0) v(out0) v(vcs0) v(vcsref0) v(inp1) v(out1) v(vcs1) v(vcsref1) v(inp2) v(out2) v(vcs2) v(vcsref2)
.endc
.end
