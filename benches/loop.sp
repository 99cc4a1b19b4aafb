* BUCOR loop gain, Tian probe between out and inn at five output levels
.include cells/bucor.spice
.include benches/trim_pins.inc
.param fast=1 ibias=1u cload=2p level=0

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vfast fastsrc 0 {fast*vdd}
rfast fastsrc fast 1k

* BUFFER
* Level k holds the output at 0.2 V + k*(VDD - 0.4 V)/4.
iib vdd ibias {ibias}
rib vdd ibias 100Meg
vin insrc 0 {0.2+level*(vdd-0.4)/4}
rin insrc inp 1k
xdut inp x out fast ibias
+ ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 cap0 cap1 cap2 cap3 cap4 offset_fast0 offset_fast1 offset_fast2
+ offset_fast3 offset_fast4 offset_fast5 offset_fast6 offset_lp0 offset_lp1 offset_lp2 offset_lp3 offset_lp4
+ offset_lp5 offset_lp6 vdd vss bucor
cl out 0 {cload}
vt out x dc 0 ac 1
it 0 x dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save v(x) i(vt)

* LEVELS
* One buffer is run level after level, because an operating point of five buffers in one deck took
* several times as long as five of one buffer.
foreach k 0 1 2 3 4
  alterparam level = $k
  reset
  alter vt acmag=1
  alter it acmag=0
  ac dec 20 0.01 1g
  wrdata loop_v{$k}.txt v(x) i(vt)
  alter vt acmag=0
  alter it acmag=1
  ac dec 20 0.01 1g
  wrdata loop_i{$k}.txt v(x) i(vt)
end
.endc
.end
