* BUCOR model reference, loop gain by a Tian probe between out and inn at mid-supply
.include cells/bucor.spice
.include benches/trim_pins.inc
.param fast=1 ibias=1u

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vfast fastsrc 0 {fast*vdd}
rfast fastsrc fast 1k
iib vdd ibias {ibias}
rib vdd ibias 100Meg

* BUFFER
vin insrc 0 {vdd/2}
rin insrc inp 1k
xdut inp x out fast ibias
+ ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 cap0 cap1 cap2 cap3 cap4 offset_fast0 offset_fast1 offset_fast2
+ offset_fast3 offset_fast4 offset_fast5 offset_fast6 offset_lp0 offset_lp1 offset_lp2 offset_lp3 offset_lp4
+ offset_lp5 offset_lp6 vdd vss bucor
cl out 0 2p
vt out x dc 0 ac 1
it 0 x dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save v(x) i(vt)
ac dec 20 0.01 1g
wrdata model_loop_v.txt v(x) i(vt)
alter vt acmag=0
alter it acmag=1
ac dec 20 0.01 1g
wrdata model_loop_i.txt v(x) i(vt)
.endc
.end
