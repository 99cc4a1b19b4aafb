* BUCOR capacitor trim, capacitive ratio of the inp divider against the capacitor code
.include benches/trim_pins.inc
.param vin={vdd/2} vfb={0.63*vdd-vdd/4} vref={0.42*vdd}

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
iib ib 0 1u
rib ib 0 100Meg
igr vdd gr 1u

* INPUTS
* Both inputs carry the same signal with vfb held, so at 100 kHz, far above the divider corner,
* each floating gate follows its capacitive ratio.
vin insrc 0 dc {vin} ac 1
rinp insrc inp 1k
rinn insrc inn 1k
vvfb vfbsrc 0 {vfb}
rvfb vfbsrc vfb 100
vvref vrefsrc 0 {vref}
rvref vrefsrc vref 1k

* SHIFTER AND ITS LOADS
xdut inp inn vfb vref gp gn gr ib
+ ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 cap0 cap1 cap2 cap3 cap4 vdd vss bucor_lshift
xlp vss gp vss vss sky130_fd_pr__nfet_01v8 w=25 l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58
xln vss gn vss vss sky130_fd_pr__nfet_01v8 w=25 l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58

.control
save v(xdut.fgp) v(xdut.fgn)
echo "code difference" > trim_cap.txt
let code = 0
while code < 32
  alterparam cap_code = $&code
  reset
  ac lin 1 100k 100k
  let difference = abs(v(xdut.fgp)) / abs(v(xdut.fgn)) - 1
  echo "$&code $&difference" >> trim_cap.txt
  let code = code + 1
end
.endc
.end
