* BUCOR supply current, unity gain at mid-supply, in total and by block
.include build/supply/bucor_metered.spice
.include benches/trim_pins.inc
.param fast=1 ibias=1u

* SUPPLIES AND BIAS
* Each leaf draws from vdd through an ammeter of its own (bucor_metered is bucor with the leaves'
* supply pins brought out, written by make netlists). The 1 uA reference and the 100 Mohm beside it
* are drawn behind the ammeter of bucor_bias, so the reference counts in bucor_bias, as in the
* architecture's budget, and in the supply current as before. The currents that bucor_bias sinks
* for the other blocks, the offset trim's among them, come from vdd in the block that takes them.
vdd vdd 0 {vdd}
vss vss 0 0
vsupply_bias vdd vdd_bias 0
vsupply_lshift vdd vdd_lshift 0
vsupply_pair vdd vdd_pair 0
vsupply_fbota vdd vdd_fbota 0
vsupply_fc vdd vdd_fc 0
vsupply_out vdd vdd_out 0
iib vdd_bias ibias {ibias}
rib vdd_bias ibias 100Meg
vfast fastsrc 0 {fast*vdd}
rfast fastsrc fast 1k

* INPUT
vin insrc 0 {vdd/2}
rin insrc inp 1k

* BUFFER
xdut inp out out fast ibias
+ ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 cap0 cap1 cap2 cap3 cap4 offset_fast0 offset_fast1 offset_fast2
+ offset_fast3 offset_fast4 offset_fast5 offset_fast6 offset_lp0 offset_lp1 offset_lp2 offset_lp3 offset_lp4
+ offset_lp5 offset_lp6 vdd vss vdd_bias vdd_lshift vdd_pair vdd_fbota vdd_fc vdd_out bucor_metered
cl out 0 2p

.control
save i(vdd) i(vsupply_bias) i(vsupply_lshift) i(vsupply_pair) i(vsupply_fbota) i(vsupply_fc) i(vsupply_out)
tran 10n 40u 0 100n
meas tran iavg avg i(vdd) from=20u to=40u
let idd_ua = -iavg*1e6
echo "idd_ua = $&idd_ua"

* BLOCKS
echo "idd $&idd_ua" > supply.txt
foreach block bias lshift pair fbota fc out
  meas tran i_$block avg i(vsupply_$block) from=20u to=40u
  let block_ua = i_$block*1e6
  echo "block $block $&block_ua" >> supply.txt
end
.endc
.end
