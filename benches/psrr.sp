* BUCOR supply rejection from vdd to out and input resistance, unity gain
.include cells/bucor.spice
.include benches/trim_pins.inc
.param fast=1 ibias=1u level=0.5

* SUPPLIES AND BIAS
vdd vdd 0 dc {vdd} ac 1
vss vss 0 0
iib vdd ibias {ibias}
rib vdd ibias 100Meg
vfast fastsrc 0 {fast*vdd}
rfast fastsrc fast 1k

* INPUT
vin insrc 0 dc {0.1+level*(vdd-0.2)}
rin insrc inp 1k

* BUFFER
xdut inp out out fast ibias
+ ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 cap0 cap1 cap2 cap3 cap4 offset_fast0 offset_fast1 offset_fast2
+ offset_fast3 offset_fast4 offset_fast5 offset_fast6 offset_lp0 offset_lp1 offset_lp2 offset_lp3 offset_lp4
+ offset_lp5 offset_lp6 vdd vss bucor
cl out 0 2p

.control
* SUPPLY REJECTION AT MID-SUPPLY
set wr_singlescale
set wr_vecnames
ac dec 20 100 10meg
let psrr = -vdb(out)
wrdata psrr.txt psrr
meas ac psrr_1k_db find psrr at=1k
meas ac psrr_100k_db find psrr at=100k
meas ac psrr_1m_db find psrr at=1meg

* INPUT RESISTANCE
* The dividers tie inp to vfb through their resistor chains, so the input current follows
* the input level. Two operating points near the rails give the slope.
alterparam level = 0
reset
op
let current = -i(vin)
let input = v(inp)
set current_low = $&current
set input_low = $&input
alterparam level = 1
reset
op
let rin_mohm = (v(inp) - $input_low)/(-i(vin) - $current_low)/1e6
echo "rin_mohm = $&rin_mohm"
.endc
.end
