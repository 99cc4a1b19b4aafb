* BUCOR input-referred noise at 100 kHz, unity gain at mid-supply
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

* INPUT
vin insrc 0 dc {vdd/2} ac 1
rin insrc inp 1k

* BUFFER
xdut inp out out fast ibias
+ ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 cap0 cap1 cap2 cap3 cap4 offset_fast0 offset_fast1 offset_fast2
+ offset_fast3 offset_fast4 offset_fast5 offset_fast6 offset_lp0 offset_lp1 offset_lp2 offset_lp3 offset_lp4
+ offset_lp5 offset_lp6 vdd vss bucor
cl out 0 2p

* DIVIDER RESISTOR NOISE
* The kit's res_xhigh_po body is a voltage-dependent resistor that ngspice leaves
* silent in .noise. Each divider chain gets a noisy copy of its body resistance in
* parallel with a noiseless negative copy, which adds the thermal noise and no
* conductance. The body value follows the kit's sheet resistance at this corner.
.param rstrip = {sw_sky130_fd_pr__res_xhigh_po_rs*(1357-0.0592)/(0.35-0.056+2*sw_polycd-0.0672*0.34)}
rn_inp inp xdut.xcore.xls.fgp {4*rstrip}
rc_inp inp xdut.xcore.xls.fgp {-4*rstrip} noisy=0
rn_fbp xdut.xcore.xls.fgp xdut.vfb {2*rstrip}
rc_fbp xdut.xcore.xls.fgp xdut.vfb {-2*rstrip} noisy=0
rn_inn out xdut.xcore.xls.fgn {4*rstrip}
rc_inn out xdut.xcore.xls.fgn {-4*rstrip} noisy=0
rn_fbn xdut.xcore.xls.fgn xdut.vfb {2*rstrip}
rc_fbn xdut.xcore.xls.fgn xdut.vfb {-2*rstrip} noisy=0

.control
* SPECTRUM FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
noise v(out) vin dec 10 100 10meg
setplot noise1
wrdata noise_spectrum.txt inoise_spectrum

noise v(out) vin lin 1 100k 100k
let en_nv = inoise_spectrum*1e9
echo "en_nv = $&en_nv"
echo "note: en_nv includes the thermal noise of the res_xhigh_po divider bodies, added by rn_* beside them"
alter rn_inp r = 1e15
alter rc_inp r = -1e15
alter rn_fbp r = 1e15
alter rc_fbp r = -1e15
alter rn_inn r = 1e15
alter rc_inn r = -1e15
alter rn_fbn r = 1e15
alter rc_fbn r = -1e15
noise v(out) vin lin 1 100k 100k
let en_kit_nv = inoise_spectrum*1e9
echo "en_kit_nv = $&en_kit_nv"
.endc
.end
