* BUCOR ratio trim, floating-gate difference against the ratio code
.include benches/trim_pins.inc
.param vin={vdd-0.1} vfb=0.2 vref={0.42*vdd}

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
iib ib 0 1u
rib ib 0 100Meg
igr vdd gr 1u

* INPUTS
* Both inputs at VDD - 0.1 V and vfb near ground put the largest difference across the dividers,
* so fgp - fgn is 1.5 V times the difference of the two ratios.
vin insrc 0 {vin}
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
save v(inp) v(vfb) v(xdut.fgp) v(xdut.fgn)
echo "code difference input vfb" > trim_ratio.txt
let code = 0
while code < 64
  alterparam ratio_code = $&code
  reset
  op
  let difference = v(xdut.fgp) - v(xdut.fgn)
  echo "$&code $&difference $&v(inp) $&v(vfb)" >> trim_ratio.txt
  let code = code + 1
end
.endc
.end
