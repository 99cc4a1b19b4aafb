* BUCOR unity-gain step from 0.1 V to 1.5 V and back
.include cells/bucor.spice
.include benches/trim_pins.inc
.param fast=1 level=0.1 ibias=1u

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
iib vdd ibias {ibias}
rib vdd ibias 100Meg
vfast fastsrc 0 {fast*vdd}
rfast fastsrc fast 1k

* INPUT
* The transient op starts every operating point from the source's value at t = 0, so the
* PWL starts at the parameter level, which is 1.5 V for the upper reference only. Each
* edge gets 100 us, which shows any tail of the nominal part against the operating points.
vstep insrc 0 pwl(0 {level} 5u {level} 5.01u 1.5 105u 1.5 105.01u 0.1 205u 0.1)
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
op
set reflo = "$&v(out)"
alterparam level = 1.5
reset
op
set refhi = "$&v(out)"
echo "ref_lo ref_hi" > step_ref.txt
echo "$reflo $refhi" >> step_ref.txt
alterparam level = 0.1
reset
save v(inp) v(out)
tran 10n 205u 0 50n
wrdata step.txt v(inp) v(out)
.endc
.end
