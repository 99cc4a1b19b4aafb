* BUCOR local loops, driving-point impedance of the compensation and class-AB nodes
.include cells/bucor.spice
.include benches/trim_pins.inc
.param fast=1 ibias=1u

* KLU factors the matrix of three buffers faster than the default solver, to within rounding.
.option klu

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
* Each buffer has a fast pin of its own, so no level's ac current reaches another through the
* shared source.
vfast fastsrc 0 {fast*vdd}
rfast0 fastsrc fast0 1k
rfast1 fastsrc fast1 1k
rfast2 fastsrc fast2 1k

* LEVELS
* Each level gets a small ac current into out, dp, ns1, pg and ng. Only one node
* is driven in each ac run, so every run gives the node's own impedance in the
* closed unity-gain loop.
iib0 vdd ibias0 {ibias}
rib0 vdd ibias0 100Meg
vin0 insrc0 0 0.2
rin0 insrc0 inp0 1k
xdut0 inp0 out0 out0 fast0 ibias0
+ ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 cap0 cap1 cap2 cap3 cap4 offset_fast0 offset_fast1 offset_fast2
+ offset_fast3 offset_fast4 offset_fast5 offset_fast6 offset_lp0 offset_lp1 offset_lp2 offset_lp3 offset_lp4
+ offset_lp5 offset_lp6 vdd vss bucor
cl0 out0 0 2p
iout0 0 out0 dc 0 ac 0
idp0 0 xdut0.xcore.dp dc 0 ac 0
ins0 0 xdut0.xcore.xfc.ns1 dc 0 ac 0
ipg0 0 xdut0.xcore.pg dc 0 ac 0
ing0 0 xdut0.xcore.ng dc 0 ac 0

iib1 vdd ibias1 {ibias}
rib1 vdd ibias1 100Meg
vin1 insrc1 0 {vdd/2}
rin1 insrc1 inp1 1k
xdut1 inp1 out1 out1 fast1 ibias1
+ ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 cap0 cap1 cap2 cap3 cap4 offset_fast0 offset_fast1 offset_fast2
+ offset_fast3 offset_fast4 offset_fast5 offset_fast6 offset_lp0 offset_lp1 offset_lp2 offset_lp3 offset_lp4
+ offset_lp5 offset_lp6 vdd vss bucor
cl1 out1 0 2p
iout1 0 out1 dc 0 ac 0
idp1 0 xdut1.xcore.dp dc 0 ac 0
ins1 0 xdut1.xcore.xfc.ns1 dc 0 ac 0
ipg1 0 xdut1.xcore.pg dc 0 ac 0
ing1 0 xdut1.xcore.ng dc 0 ac 0

iib2 vdd ibias2 {ibias}
rib2 vdd ibias2 100Meg
vin2 insrc2 0 {vdd-0.2}
rin2 insrc2 inp2 1k
xdut2 inp2 out2 out2 fast2 ibias2
+ ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 cap0 cap1 cap2 cap3 cap4 offset_fast0 offset_fast1 offset_fast2
+ offset_fast3 offset_fast4 offset_fast5 offset_fast6 offset_lp0 offset_lp1 offset_lp2 offset_lp3 offset_lp4
+ offset_lp5 offset_lp6 vdd vss bucor
cl2 out2 0 2p
iout2 0 out2 dc 0 ac 0
idp2 0 xdut2.xcore.dp dc 0 ac 0
ins2 0 xdut2.xcore.xfc.ns1 dc 0 ac 0
ipg2 0 xdut2.xcore.pg dc 0 ac 0
ing2 0 xdut2.xcore.ng dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

alter iout0 acmag=1
alter iout1 acmag=1
alter iout2 acmag=1
save out0 out1 out2
ac dec 100 10k 3g
let z0 = v(out0)
let z1 = v(out1)
let z2 = v(out2)
wrdata local_out.txt z0 z1 z2

alter iout0 acmag=0
alter iout1 acmag=0
alter iout2 acmag=0
alter idp0 acmag=1
alter idp1 acmag=1
alter idp2 acmag=1
save xdut0.xcore.dp xdut1.xcore.dp xdut2.xcore.dp
ac dec 100 10k 3g
let z0 = v(xdut0.xcore.dp)
let z1 = v(xdut1.xcore.dp)
let z2 = v(xdut2.xcore.dp)
wrdata local_dp.txt z0 z1 z2

alter idp0 acmag=0
alter idp1 acmag=0
alter idp2 acmag=0
alter ins0 acmag=1
alter ins1 acmag=1
alter ins2 acmag=1
save xdut0.xcore.xfc.ns1 xdut1.xcore.xfc.ns1 xdut2.xcore.xfc.ns1
ac dec 100 10k 3g
let z0 = v(xdut0.xcore.xfc.ns1)
let z1 = v(xdut1.xcore.xfc.ns1)
let z2 = v(xdut2.xcore.xfc.ns1)
wrdata local_ns1.txt z0 z1 z2

alter ins0 acmag=0
alter ins1 acmag=0
alter ins2 acmag=0
alter ipg0 acmag=1
alter ipg1 acmag=1
alter ipg2 acmag=1
save xdut0.xcore.pg xdut1.xcore.pg xdut2.xcore.pg
ac dec 100 10k 3g
let z0 = v(xdut0.xcore.pg)
let z1 = v(xdut1.xcore.pg)
let z2 = v(xdut2.xcore.pg)
wrdata local_pg.txt z0 z1 z2

alter ipg0 acmag=0
alter ipg1 acmag=0
alter ipg2 acmag=0
alter ing0 acmag=1
alter ing1 acmag=1
alter ing2 acmag=1
save xdut0.xcore.ng xdut1.xcore.ng xdut2.xcore.ng
ac dec 100 10k 3g
let z0 = v(xdut0.xcore.ng)
let z1 = v(xdut1.xcore.ng)
let z2 = v(xdut2.xcore.ng)
wrdata local_ng.txt z0 z1 z2
.endc
.end
