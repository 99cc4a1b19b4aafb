* BUCOR gm-control loop gain, Tian probe between vfb_ota and vfb_ls
.include cells/bucor.spice
.include benches/trim_pins.inc
.param fast=1 ibias=1u level=0

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vfast fastsrc 0 {fast*vdd}
rfast fastsrc fast 1k

* BUFFER
* The input sits at 0.1 V, VDD/2 and VDD - 0.1 V at levels 0, 1 and 2.
iib vdd ibias {ibias}
rib vdd ibias 100Meg
vin insrc 0 {0.1+level*(vdd-0.2)/2}
rin insrc inp 1k
xdut inp out out fast ibias vfbo x
+ ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 cap0 cap1 cap2 cap3 cap4 offset_fast0 offset_fast1 offset_fast2
+ offset_fast3 offset_fast4 offset_fast5 offset_fast6 offset_lp0 offset_lp1 offset_lp2 offset_lp3 offset_lp4
+ offset_lp5 offset_lp6 vdd vss bucor_open
cl out 0 2p
vt vfbo x dc 0 ac 1
it 0 x dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save v(x) i(vt)

* LEVELS
* One buffer level after level, as in the loop bench.
foreach k 0 1 2
  alterparam level = $k
  reset
  alter vt acmag=1
  alter it acmag=0
  ac dec 20 0.01 1g
  wrdata gmloop_v{$k}.txt v(x) i(vt)
  alter vt acmag=0
  alter it acmag=1
  ac dec 20 0.01 1g
  wrdata gmloop_i{$k}.txt v(x) i(vt)
end
.endc
.end
