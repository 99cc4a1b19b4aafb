* BUCOR supply current, unity gain at mid-supply
.include cells/bucor.spice
.include benches/trim_pins.inc
.param fast=1 ibias=1u

* SUPPLIES AND BIAS
* The 1 uA reference is drawn from vdd too, so it counts in the supply current.
vdd vdd 0 {vdd}
vss vss 0 0
iib vdd ibias {ibias}
rib vdd ibias 100Meg
vfast fastsrc 0 {fast*vdd}
rfast fastsrc fast 1k

* INPUT
vin insrc 0 {vdd/2}
rin insrc inp 1k

* BUFFER
xdut inp out out fast ibias
+ ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 cap0 cap1 cap2 cap3 cap4 offset_fast0 offset_fast1 offset_fast2
+ offset_fast3 offset_fast4 offset_fast5 offset_fast6 offset_lp0 offset_lp1 offset_lp2 offset_lp3 offset_lp4
+ offset_lp5 offset_lp6 vdd vss bucor
cl out 0 2p

.control
save i(vdd)
tran 10n 40u 0 100n
meas tran iavg avg i(vdd) from=20u to=40u
let idd_ua = -iavg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
