* BUCOR loop gain, Tian probe between out and inn at five output levels
.include cells/bucor.spice
.include benches/trim_pins.inc
.param fast=1 ibias=1u cload=2p

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vfast fastsrc 0 {fast*vdd}
rfast fastsrc fast 1k

* LEVELS
.param step={(vdd-0.4)/4}
iib0 vdd ibias0 {ibias}
rib0 vdd ibias0 100Meg
vin0 insrc0 0 {0.2+0*step}
rin0 insrc0 inp0 1k
xdut0 inp0 x0 out0 fast ibias0
+ ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 cap0 cap1 cap2 cap3 cap4 offset_fast0 offset_fast1 offset_fast2
+ offset_fast3 offset_fast4 offset_fast5 offset_fast6 offset_lp0 offset_lp1 offset_lp2 offset_lp3 offset_lp4
+ offset_lp5 offset_lp6 vdd vss bucor
cl0 out0 0 {cload}
vt0 out0 x0 dc 0 ac 1
it0 0 x0 dc 0 ac 0

iib1 vdd ibias1 {ibias}
rib1 vdd ibias1 100Meg
vin1 insrc1 0 {0.2+1*step}
rin1 insrc1 inp1 1k
xdut1 inp1 x1 out1 fast ibias1
+ ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 cap0 cap1 cap2 cap3 cap4 offset_fast0 offset_fast1 offset_fast2
+ offset_fast3 offset_fast4 offset_fast5 offset_fast6 offset_lp0 offset_lp1 offset_lp2 offset_lp3 offset_lp4
+ offset_lp5 offset_lp6 vdd vss bucor
cl1 out1 0 {cload}
vt1 out1 x1 dc 0 ac 1
it1 0 x1 dc 0 ac 0

iib2 vdd ibias2 {ibias}
rib2 vdd ibias2 100Meg
vin2 insrc2 0 {0.2+2*step}
rin2 insrc2 inp2 1k
xdut2 inp2 x2 out2 fast ibias2
+ ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 cap0 cap1 cap2 cap3 cap4 offset_fast0 offset_fast1 offset_fast2
+ offset_fast3 offset_fast4 offset_fast5 offset_fast6 offset_lp0 offset_lp1 offset_lp2 offset_lp3 offset_lp4
+ offset_lp5 offset_lp6 vdd vss bucor
cl2 out2 0 {cload}
vt2 out2 x2 dc 0 ac 1
it2 0 x2 dc 0 ac 0

iib3 vdd ibias3 {ibias}
rib3 vdd ibias3 100Meg
vin3 insrc3 0 {0.2+3*step}
rin3 insrc3 inp3 1k
xdut3 inp3 x3 out3 fast ibias3
+ ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 cap0 cap1 cap2 cap3 cap4 offset_fast0 offset_fast1 offset_fast2
+ offset_fast3 offset_fast4 offset_fast5 offset_fast6 offset_lp0 offset_lp1 offset_lp2 offset_lp3 offset_lp4
+ offset_lp5 offset_lp6 vdd vss bucor
cl3 out3 0 {cload}
vt3 out3 x3 dc 0 ac 1
it3 0 x3 dc 0 ac 0

iib4 vdd ibias4 {ibias}
rib4 vdd ibias4 100Meg
vin4 insrc4 0 {0.2+4*step}
rin4 insrc4 inp4 1k
xdut4 inp4 x4 out4 fast ibias4
+ ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 cap0 cap1 cap2 cap3 cap4 offset_fast0 offset_fast1 offset_fast2
+ offset_fast3 offset_fast4 offset_fast5 offset_fast6 offset_lp0 offset_lp1 offset_lp2 offset_lp3 offset_lp4
+ offset_lp5 offset_lp6 vdd vss bucor
cl4 out4 0 {cload}
vt4 out4 x4 dc 0 ac 1
it4 0 x4 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save v(x0) i(vt0) v(x1) i(vt1) v(x2) i(vt2) v(x3) i(vt3) v(x4) i(vt4)
ac dec 20 0.01 1g
wrdata loop_v.txt v(x0) i(vt0) v(x1) i(vt1) v(x2) i(vt2) v(x3) i(vt3) v(x4) i(vt4)
alter vt0 acmag=0
alter it0 acmag=1
alter vt1 acmag=0
alter it1 acmag=1
alter vt2 acmag=0
alter it2 acmag=1
alter vt3 acmag=0
alter it3 acmag=1
alter vt4 acmag=0
alter it4 acmag=1
ac dec 20 0.01 1g
wrdata loop_i.txt v(x0) i(vt0) v(x1) i(vt1) v(x2) i(vt2) v(x3) i(vt3) v(x4) i(vt4)
.endc
.end
