* BUCOR offset trim, input offset against the offset word of the run's mode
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
vmode mode 0 {fast}
rmode mode 0 1k

* INPUT
vin insrc 0 {vdd/2}
rin insrc inp 1k

* BUFFER
xdut inp out out fast ibias
+ ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 cap0 cap1 cap2 cap3 cap4 offset_fast0 offset_fast1 offset_fast2
+ offset_fast3 offset_fast4 offset_fast5 offset_fast6 offset_lp0 offset_lp1 offset_lp2 offset_lp3 offset_lp4
+ offset_lp5 offset_lp6 vdd vss bucor
cl out 0 2p

* CODE CHANGES
* The word steps once every 20 us, each time just after a breakpoint of this source, so that the
* time step after the change is short.
vmarks marks 0 pulse(0 1 0 10n 10n 10u 20u)
rmarks marks 0 1k

.option method=gear

.control
let fastmode = @vmode[dc]
set fast_set = "$&fastmode"
let vs = @vdd[dc]
set vs_set = "$&vs"
save v(inp) v(out)
echo "code error" > trim_offset.txt
alterparam offset_fast_code = 0
alterparam offset_lp_code = 0
reset
stop when time > 20u
tran 1u 2.6m 0 2u
let fastmode = $fast_set
let vs = $vs_set
let code = 0
while code < 128
  let n = length(time) - 1
  let error = v(out)[n] - v(inp)[n]
  echo "$&code $&error" >> trim_offset.txt
  let code = code + 1
  if code < 128
    foreach k 0 1 2 3 4 5 6
      let w = 2^$k
      let b = vs * (floor(code / w) - 2 * floor(code / (2 * w)))
      if fastmode > 0
        alter voffset_fast$k dc = $&b
      else
        alter voffset_lp$k dc = $&b
      end
    end
    let tstop = 20e-6 * (code + 1)
    delete all
    stop when time > $&tstop
    resume
  end
end
.endc
.end
