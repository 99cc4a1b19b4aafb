* BUCOR unity-gain tracking, 0 to VDD triangle plus 20 mVpp at 20 kHz
.include cells/bucor.spice
.include benches/trim_pins.inc
.param fast=1 ibias=1u

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
iib vdd ibias {ibias}
rib vdd ibias 100Meg
vfast fastsrc 0 {fast*vdd}
rfast fastsrc fast 1k

* INPUT
* The triangle starts after 10 us at 0 V and runs 100 us up and 100 us down.
vtri tri 0 pwl(0 0 10u 0 110u {vdd} 210u 0)
vsin insrc tri sin(0 10m 20k 10u)
rin insrc inp 1k

* BUFFER
xdut inp out out fast ibias
+ ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 cap0 cap1 cap2 cap3 cap4 offset_fast0 offset_fast1 offset_fast2
+ offset_fast3 offset_fast4 offset_fast5 offset_fast6 offset_lp0 offset_lp1 offset_lp2 offset_lp3 offset_lp4
+ offset_lp5 offset_lp6 vdd vss bucor
cl out 0 2p

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(inp) v(out)
tran 50n 215u 0 100n
wrdata track.txt v(vdd) v(inp) v(out)
echo 10e-6 > track_start.txt
.endc
.end
