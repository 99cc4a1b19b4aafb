* BUCOR start-up, VDD ramped from 0 in 100 us at three input levels, then 500 us for the dividers to settle
.include cells/bucor.spice
.include benches/trim_pins.inc
.param fast=1 ibias=1u level=0

* SUPPLIES AND BIAS
* The reference current ramps with the supply, as a bias generator on the same rail would.
vdd vdd 0 pwl(0 0 100u {vdd})
vss vss 0 0
vfast fastsrc 0 pwl(0 0 100u {fast*vdd})
rfast fastsrc fast 1k
iib vdd ibias pwl(0 0 100u {ibias})
rib vdd ibias 100Meg

* BUFFER
* Levels 0, 1 and 2 hold the input at 0.1 V, VDD/2 and VDD - 0.1 V.
vin insrc 0 {0.1+level*(vdd-0.2)/2}
rin insrc inp 1k
xdut inp out out fast ibias
+ ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 cap0 cap1 cap2 cap3 cap4 offset_fast0 offset_fast1 offset_fast2
+ offset_fast3 offset_fast4 offset_fast5 offset_fast6 offset_lp0 offset_lp1 offset_lp2 offset_lp3 offset_lp4
+ offset_lp5 offset_lp6 vdd vss bucor
cl out 0 2p

* PROBES
evcs vcs 0 xdut.xcore.vcs 0 1
evcsref vcsref 0 xdut.xcore.vcs_ref 0 1

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(inp) v(out) v(vcs) v(vcsref)

* LEVELS
* One buffer level after level, as in the loop bench. Steps of up to 0.5 us give the final errors
* of 0.2 us steps to within 1 nV, where 1 us steps moved them by 0.1 uV.
foreach k 0 1 2
  alterparam level = $k
  reset
  tran 250n 600u 0 500n
  wrdata startup{$k}.txt v(vdd) v(inp) v(out) v(vcs) v(vcsref)
end
.endc
.end
