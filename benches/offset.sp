* BUCOR input offset at five levels before and after the trim search
.include cells/bucor.spice
.include benches/trim_pins.inc
.param fast=1 ibias=1u

* SEARCH AND DWELL SCHEDULE
* The search runs at 27 C and 1.8 V, the dwells at the corner. Level l is 0.1 V + l*(VDD - 0.2 V).
.param vsearch=1.8 tsearch=27
.param search=0
.param vlevel0={0.1} vlevel25={0.1+0.25*(vdd-0.2)} vlevel50={0.1+0.5*(vdd-0.2)}
.param vlevel75={0.1+0.75*(vdd-0.2)} vlevel100={vdd-0.1}

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
iib vdd ibias {ibias}
rib vdd ibias 100Meg
rfast fastsrc fast 1k
vmode mode 0 {fast}
rmode mode 0 1k

* INPUT AND MODE
* Search: ratio from 0.1 V and 1.7 V, the spec's step from 0.1 V to 1.5 V for the capacitor code,
* then the mid-scale error in the run's own mode. Dwells: five levels up, then the trimmed levels
* from mid-scale, where a code change moves the floating gates least, and last the spec's step with
* the codes held. Every reading is taken 10 us before the next ramp, because a stop lands on the
* first time point after its time.
vsearchin searchsrc 0 pwl(0 0.1 60u 0.1 70u 1.7 470u 1.7 480u 0.1 870u 0.1 870.01u 1.5 1280u 1.5 1290u 0.9)
vdwellin dwellsrc 0 pwl(0 {vlevel0} 60u {vlevel0} 70u {vlevel25} 370u {vlevel25} 380u {vlevel50}
+ 680u {vlevel50} 690u {vlevel75} 990u {vlevel75} 1000u {vlevel100} 1300u {vlevel100} 1310u {vlevel50}
+ 1810u {vlevel50} 1820u {vlevel75} 2120u {vlevel75} 2130u {vlevel100} 2430u {vlevel100} 2440u {vlevel25}
+ 2740u {vlevel25} 2750u {vlevel0} 3050u {vlevel0} 3050.01u 1.5)
bsel insrc 0 v={search*v(searchsrc)+(1-search)*v(dwellsrc)}
rin insrc inp 1k
vsearchfast searchfast 0 pwl(0 {vdd} 1290u {vdd} 1290.001u {fast*vdd})
bfast fastsrc 0 v={search*v(searchfast)+(1-search)*fast*vdd}

* CODE CHANGES
* A code is changed with alter at a stop, and each stop sits on a breakpoint of this source, so that
* the time step after the change is short. After a long step a changed bit can throw Newton onto a
* false branch of the whole buffer.
vmarks marks 0 pwl(0 0 460u 0 460.1u 1 1290u 1 1290.1u 0 1310u 0 1310.1u 1 1630u 1 1630.1u 0 1680u 0 1680.1u 1)
rmarks marks 0 1k

* BUFFER
xdut inp out out fast ibias
+ ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 cap0 cap1 cap2 cap3 cap4 offset_fast0 offset_fast1 offset_fast2
+ offset_fast3 offset_fast4 offset_fast5 offset_fast6 offset_lp0 offset_lp1 offset_lp2 offset_lp3 offset_lp4
+ offset_lp5 offset_lp6 vdd vss bucor
cl out 0 2p

* Gear integration, because a code change is a 1 ns edge inside a record of milliseconds.
.option method=gear

.control
set tcorner = $temp
let vcorner = @vdd[dc]
let fastmode = @vmode[dc]
set fast_set = "$&fastmode"
set vcorner_set = "$&vcorner"
save v(inp) v(out) v(xdut.vfb) v(xdut.xcore.gp) v(xdut.xcore.gn) v(xdut.xcore.vcs) v(xdut.xcore.xls.fgp) v(xdut.xcore.xls.fgn)

* KNOWN STEPS
* Nominal steps at tt: slope per ratio code (V/V) and offset per offset code in either mode as the
* trim benches print them, and the tail 10 us after the 1.4 V step per capacitor code.
set ratio_step_set = 0.49e-3
set cap_step_set = 0.7e-3
set offset_step_set = 0.42e-3

* SEARCH AT 27 C AND 1.8 V
* A record that leaves the rails is run again with 0.2 us steps. With steps of microseconds a code change
* has now and then thrown Newton onto a false state of the whole buffer.
option temp = 27
alterparam search = 1
alterparam vdd = 1.8
set tries = 0
set stepmax = 5u
set done = 0
while $done = 0
  reset
  stop when time > 50u
  tran 1u 1.73m 0 $stepmax
  let vs = 1.8
  let ratio_step = $ratio_step_set
  let cap_step = $cap_step_set
  let offset_step = $offset_step_set
  let fastmode = $fast_set
  let n = length(time) - 1
  let vin0 = v(inp)[n]
  let err0 = v(out)[n] - v(inp)[n]
  delete all
  stop when time > 460u
  resume
  let n = length(time) - 1
  let vin1 = v(inp)[n]
  let err1 = v(out)[n] - v(inp)[n]
  let slope = (err1 - err0) / (vin1 - vin0)
  let ratio_code = 32 - floor(slope / ratio_step + 0.5)
  if ratio_code < 0
    let ratio_code = 0
  end
  if ratio_code > 63
    let ratio_code = 63
  end
  foreach k 0 1 2 3 4 5
    let w = 2^$k
    let b = vs * (floor(ratio_code / w) - 2 * floor(ratio_code / (2 * w)))
    alter vratio$k dc = $&b
  end
  delete all
  stop when time > 880u
  resume
  let n = length(time) - 1
  let early = v(out)[n]
  delete all
  stop when time > 1270u
  resume
  let n = length(time) - 1
  let tail = early - v(out)[n]
  let cap_code = 16 - floor(tail / cap_step + 0.5)
  if cap_code < 0
    let cap_code = 0
  end
  if cap_code > 31
    let cap_code = 31
  end
  delete all
  stop when time > 1290u
  resume
  foreach k 0 1 2 3 4
    let w = 2^$k
    let b = vs * (floor(cap_code / w) - 2 * floor(cap_code / (2 * w)))
    alter vcap$k dc = $&b
  end
  delete all
  stop when time > 1630u
  resume
  let n = length(time) - 1
  let errmid = v(out)[n] - v(inp)[n]
  let offset_code = 64 - floor(errmid / offset_step + 0.5)
  let pass = 0
  while pass < 2
    if offset_code < 0
      let offset_code = 0
    end
    if offset_code > 127
      let offset_code = 127
    end
    foreach k 0 1 2 3 4 5 6
      let w = 2^$k
      let b = vs * (floor(offset_code / w) - 2 * floor(offset_code / (2 * w)))
      if fastmode > 0
        alter voffset_fast$k dc = $&b
      else
        alter voffset_lp$k dc = $&b
      end
    end
    let tstop = 1.63e-3 + 50e-6 * (pass + 1)
    delete all
    stop when time > $&tstop
    resume
    let n = length(time) - 1
    let errcheck = v(out)[n] - v(inp)[n]
    let pass = pass + 1
    if abs(errcheck) > 0.6 * offset_step
      let offset_code = offset_code - floor(errcheck / offset_step + 0.5)
    else
      let pass = 2
    end
  end
  delete all
  let high = vecmax(v(out))
  let low = vecmin(v(out))
  foreach node inp xdut.vfb xdut.xcore.gp xdut.xcore.gn xdut.xcore.vcs xdut.xcore.xls.fgp xdut.xcore.xls.fgn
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
  if high > 1.81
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
echo "vdd $vcorner_set" > offset.txt
echo "search_retries $tries" >> offset.txt
echo "slope $&slope" >> offset.txt
echo "tail $&tail" >> offset.txt
echo "check $&errcheck" >> offset.txt
echo "ratio_code $&ratio_code" >> offset.txt
echo "cap_code $&cap_code" >> offset.txt
echo "offset_code $&offset_code" >> offset.txt
echo "search_high $&high" >> offset.txt
echo "search_low $&low" >> offset.txt
set ratio_found = "$&ratio_code"
set cap_found = "$&cap_code"
set offset_found = "$&offset_code"

* DWELLS AT THE CORNER
option temp = $tcorner
alterparam search = 0
alterparam vdd = $vcorner_set
set tries = 0
set stepmax = 5u
set done = 0
while $done = 0
  reset
  stop when time > 50u
  tran 1u 3.55m 0 $stepmax
  let vs = $vcorner_set
  let ratio_code = $ratio_found
  let cap_code = $cap_found
  let offset_code = $offset_found
  let fastmode = $fast_set
  let index = 0
  foreach t 50u 360u 670u 980u 1290u 1800u 2110u 2420u 2730u 3040u
    if index > 0
      delete all
      stop when time > $t
      resume
    end
    let n = length(time) - 1
    let err = v(out)[n] - v(inp)[n]
    let level = v(inp)[n]
    let reading$&index = err
    let volts$&index = level
    if index = 4
      delete all
      stop when time > 1310u
      resume
      foreach k 0 1 2 3 4 5
        let w = 2^$k
        let b = vs * (floor(ratio_code / w) - 2 * floor(ratio_code / (2 * w)))
        alter vratio$k dc = $&b
      end
      foreach k 0 1 2 3 4
        let w = 2^$k
        let b = vs * (floor(cap_code / w) - 2 * floor(cap_code / (2 * w)))
        alter vcap$k dc = $&b
      end
      foreach k 0 1 2 3 4 5 6
        let w = 2^$k
        let b = vs * (floor(offset_code / w) - 2 * floor(offset_code / (2 * w)))
        if fastmode > 0
          alter voffset_fast$k dc = $&b
        else
          alter voffset_lp$k dc = $&b
        end
      end
    end
    let index = index + 1
  end
  delete all
  resume
  let high = vecmax(v(out))
  let low = vecmin(v(out))
  foreach node inp xdut.vfb xdut.xcore.gp xdut.xcore.gn xdut.xcore.vcs xdut.xcore.xls.fgp xdut.xcore.xls.fgn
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
echo "dwell_retries $tries" >> offset.txt
let index = 0
foreach t 50u 360u 670u 980u 1290u 1800u 2110u 2420u 2730u 3040u
  let level = volts$&index
  let err = reading$&index
  echo "dwell $t $&level $&err" >> offset.txt
  let index = index + 1
end
echo "dwell_high $&high" >> offset.txt
echo "dwell_low $&low" >> offset.txt
set wr_singlescale
set wr_vecnames
wrdata offset_step.txt v(inp) v(out)
.endc
.end
