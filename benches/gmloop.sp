* BUCOR gm-control loop gain, Tian probe between vfb_ota and vfb_ls
.include cells/bucor.spice
.include benches/trim_pins.inc
.param fast=1 ibias=1u

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vfast fastsrc 0 {fast*vdd}
rfast fastsrc fast 1k

* LEVELS
iib0 vdd ibias0 {ibias}
rib0 vdd ibias0 100Meg
vin0 insrc0 0 0.1
rin0 insrc0 inp0 1k
xdut0 inp0 out0 out0 fast ibias0 vfbo0 x0
+ ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 cap0 cap1 cap2 cap3 cap4 offset_fast0 offset_fast1 offset_fast2
+ offset_fast3 offset_fast4 offset_fast5 offset_fast6 offset_lp0 offset_lp1 offset_lp2 offset_lp3 offset_lp4
+ offset_lp5 offset_lp6 vdd vss bucor_open
cl0 out0 0 2p
vt0 vfbo0 x0 dc 0 ac 1
it0 0 x0 dc 0 ac 0

iib1 vdd ibias1 {ibias}
rib1 vdd ibias1 100Meg
vin1 insrc1 0 {vdd/2}
rin1 insrc1 inp1 1k
xdut1 inp1 out1 out1 fast ibias1 vfbo1 x1
+ ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 cap0 cap1 cap2 cap3 cap4 offset_fast0 offset_fast1 offset_fast2
+ offset_fast3 offset_fast4 offset_fast5 offset_fast6 offset_lp0 offset_lp1 offset_lp2 offset_lp3 offset_lp4
+ offset_lp5 offset_lp6 vdd vss bucor_open
cl1 out1 0 2p
vt1 vfbo1 x1 dc 0 ac 1
it1 0 x1 dc 0 ac 0

iib2 vdd ibias2 {ibias}
rib2 vdd ibias2 100Meg
vin2 insrc2 0 {vdd-0.1}
rin2 insrc2 inp2 1k
xdut2 inp2 out2 out2 fast ibias2 vfbo2 x2
+ ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 cap0 cap1 cap2 cap3 cap4 offset_fast0 offset_fast1 offset_fast2
+ offset_fast3 offset_fast4 offset_fast5 offset_fast6 offset_lp0 offset_lp1 offset_lp2 offset_lp3 offset_lp4
+ offset_lp5 offset_lp6 vdd vss bucor_open
cl2 out2 0 2p
vt2 vfbo2 x2 dc 0 ac 1
it2 0 x2 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save v(x0) i(vt0) v(x1) i(vt1) v(x2) i(vt2)
ac dec 20 0.01 1g
wrdata gmloop_v.txt v(x0) i(vt0) v(x1) i(vt1) v(x2) i(vt2)
alter vt0 acmag=0
alter it0 acmag=1
alter vt1 acmag=0
alter it1 acmag=1
alter vt2 acmag=0
alter it2 acmag=1
ac dec 20 0.01 1g
wrdata gmloop_i.txt v(x0) i(vt0) v(x1) i(vt1) v(x2) i(vt2)
.endc
.end
