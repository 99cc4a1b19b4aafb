* BUCOR input offset from the operating point
.include cells/bucor.spice
.param fast=1 level=0.5 ibias=1u
.param vcm={0.1+level*(vdd-0.2)}

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
iib vdd ibias {ibias}
rib vdd ibias 100Meg
vfast fastsrc 0 {fast*vdd}
rfast fastsrc fast 1k

* INPUT
vin insrc 0 {vcm}
rin insrc inp 1k

* BUFFER
xdut inp out out fast ibias vdd vss bucor
cl out 0 2p

* Gear integration, so the transient op ends on the DC point to a few nV.
.option method=gear

.control
set filetype=ascii
op
write offset.raw
.endc
.end
