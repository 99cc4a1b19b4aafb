* BUCOR input-stage gm against common mode, pg and ng held
.include cells/bucor.spice
.include benches/trim_pins.inc
.param fast=1 level=0 ibias=1u

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
iib vdd ibias {ibias}
rib vdd ibias 100Meg
vfast fastsrc 0 {fast*vdd}
rfast fastsrc fast 1k

* INPUTS
vcm cm 0 dc {level*vdd}
vip insrc cm dc 0 ac 0.5
vin cm insrcn dc 0 ac 0.5
rinp insrc inp 1k
rinn insrcn inn 1k

* INPUT STAGE INTO THE FOLDED CASCODE
xbias ibias fast ib_ls ib_pair ib_ota ib_fc ib_out ib_trim vdd vss bucor_bias
xls inp inn vfb vref gp gn gr ib_ls
+ ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 cap0 cap1 cap2 cap3 cap4 vdd vss bucor_lshift
xpair gp gn dp dn vcs vcs_ref vref gr ib_pair ib_trim fast
+ offset_fast0 offset_fast1 offset_fast2 offset_fast3 offset_fast4 offset_fast5 offset_fast6
+ offset_lp0 offset_lp1 offset_lp2 offset_lp3 offset_lp4 offset_lp5 offset_lp6 vdd vss bucor_pair
xota vcs_ref vcs vfb ib_ota vdd vss bucor_fbota
xfc dp dn pg ng out ib_fc vdd vss bucor_fc
vibout ib_out vdd dc 0

* HELD NODES
* The output stage is left out, and its class-AB control with it, so the signal
* currents into pg and ng add up to the stage's gm.
vpg pg 0 dc {vdd-0.55}
vng ng 0 dc 0.55
vout out 0 dc {vdd/2}

.control
echo "vcm gm" > gmsweep.txt
foreach frac 0 0.0555556 0.111111 0.166667 0.222222 0.277778 0.333333 0.388889 0.444444 0.5 0.555556 0.611111 0.666667 0.722222 0.777778 0.833333 0.888889 0.944444 1
  alterparam level = $frac
  reset
  let cmlevel = @vcm[dc]
  set vcm = "$&cmlevel"
  ac lin 1 100k 100k
  let gm = abs(i(vpg) + i(vng))
  echo "$vcm $&gm" >> gmsweep.txt
end
.endc
.end
