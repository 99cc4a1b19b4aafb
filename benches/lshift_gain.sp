* BUCOR level shifter DC gain from inp to gp, vfb held
.include benches/trim_pins.inc
.param level={vdd/2} vref={0.42*vdd} vfb={1.5*vref-level/2} delta=0

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
iib ib 0 1u
rib ib 0 100Meg
igr vdd gr 1u

* INPUTS
vin insrc 0 {level+delta}
rinp insrc inp 1k
vinn insrcn 0 {level}
rinn insrcn inn 1k
vvfb vfbsrc 0 {vfb}
rvfb vfbsrc vfb 100
vvref vrefsrc 0 {vref}
rvref vrefsrc vref 1k

* SHIFTER AND ITS LOADS
xdut inp inn vfb vref gp gn gr ib
+ ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 cap0 cap1 cap2 cap3 cap4 vdd vss bucor_lshift
xlp vss gp vss vss sky130_fd_pr__nfet_01v8 w=25 l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58
xln vss gn vss vss sky130_fd_pr__nfet_01v8 w=25 l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58

* The input steps 50 mV each way from its operating point, and the chord between the two
* points is the gain. The reset before each point applies the step and starts the
* transient op again from zero.
.control
save gp gn
alterparam delta = -0.05
reset
op
let gp_low = v(gp)
set gp_low = $&gp_low
alterparam delta = 0.05
reset
op
let gain = (v(gp) - $gp_low) / 0.1
echo "gain = $&gain"
.endc
.end
