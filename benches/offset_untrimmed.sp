* BUCOR input offset at the five levels, untrimmed
.include cells/bucor.spice
.include benches/trim_pins.inc
.param fast=1 ibias=1u

* LEVELS
* Level l is 0.1 V + l*(VDD - 0.2 V), dwelt on for 300 us each in the order of the offset bench.
.param vlevel0={0.1} vlevel25={0.1+0.25*(vdd-0.2)} vlevel50={0.1+0.5*(vdd-0.2)}
.param vlevel75={0.1+0.75*(vdd-0.2)} vlevel100={vdd-0.1}

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
iib vdd ibias {ibias}
rib vdd ibias 100Meg
vfast fastsrc 0 {fast*vdd}
rfast fastsrc fast 1k

* INPUT
* Every reading is taken 10 us before the next ramp, as in the offset bench.
vin insrc 0 pwl(0 {vlevel0} 60u {vlevel0} 70u {vlevel25} 370u {vlevel25} 380u {vlevel50}
+ 680u {vlevel50} 690u {vlevel75} 990u {vlevel75} 1000u {vlevel100} 1300u {vlevel100})
rin insrc inp 1k

* BUFFER
xdut inp out out fast ibias
+ ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 cap0 cap1 cap2 cap3 cap4 offset_fast0 offset_fast1 offset_fast2
+ offset_fast3 offset_fast4 offset_fast5 offset_fast6 offset_lp0 offset_lp1 offset_lp2 offset_lp3 offset_lp4
+ offset_lp5 offset_lp6 vdd vss bucor
cl out 0 2p

.option method=gear

.control
let vcorner = @vdd[dc]
set vcorner_set = "$&vcorner"
save v(inp) v(out) v(xdut.vfb) v(xdut.xcore.gp) v(xdut.xcore.gn) v(xdut.xcore.vcs) v(xdut.xcore.vcs_ref)
+ v(xdut.xcore.dp) v(xdut.xcore.dn) v(xdut.xcore.pg) v(xdut.xcore.ng)

* DWELLS
* A record that leaves the rails is run again with 0.2 us steps, as in the offset bench.
set tries = 0
set stepmax = 5u
set done = 0
while $done = 0
  reset
  tran 1u 1.3m 0 $stepmax
  let vs = $vcorner_set
  let high = vecmax(v(out))
  let low = vecmin(v(out))
  foreach node inp xdut.vfb xdut.xcore.gp xdut.xcore.gn xdut.xcore.vcs xdut.xcore.vcs_ref xdut.xcore.dp xdut.xcore.dn xdut.xcore.pg xdut.xcore.ng
    let peak = vecmax(v($node))
    let trough = vecmin(v($node))
    if peak > high
      let high = peak
    end
    if trough < low
      let low = trough
    end
  end
  set done = 1
  if high > vs + 0.01
    set done = 0
  end
  if low < -0.01
    set done = 0
  end
  if $tries > 0
    set done = 1
  end
  if $done = 0
    set tries = 1
    set stepmax = 0.2u
  end
end

* RECORD
echo "vdd $vcorner_set" > untrimmed.txt
echo "dwell_retries $tries" >> untrimmed.txt
let error = v(out) - v(inp)
foreach t 50u 360u 670u 980u 1290u
  meas tran level find v(inp) at=$t
  meas tran err find error at=$t
  echo "dwell $t $&level $&err" >> untrimmed.txt
end
echo "dwell_high $&high" >> untrimmed.txt
echo "dwell_low $&low" >> untrimmed.txt
.endc
.end
