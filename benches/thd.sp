* BUCOR harmonic distortion of a 1.4 Vpp 1 kHz tone in unity gain
.include cells/bucor.spice
.include benches/trim_pins.inc
.param fast=1 ibias=1u
.param tone=1k periods=16 samples=256 settle=2m
* The harmonics are near 1 uV, below what reltol=1e-4 guarantees at 0.9 V, so the record runs at
* a tighter reltol and on steps of at most 100 ns. The steps also keep the linear interpolation of
* linearize below 0.1 uV.
.param tolerance=1e-6 maxstep=100n
.csparam tone={tone} periods={periods} samples={samples} settle={settle}
.csparam tolerance={tolerance} maxstep={maxstep}

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
iib vdd ibias {ibias}
rib vdd ibias 100Meg
vfast fastsrc 0 {fast*vdd}
rfast fastsrc fast 1k

* INPUT
vsin insrc 0 sin({vdd/2} 0.7 {tone})
rin insrc inp 1k

* BUFFER
xdut inp out out fast ibias
+ ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 cap0 cap1 cap2 cap3 cap4 offset_fast0 offset_fast1 offset_fast2
+ offset_fast3 offset_fast4 offset_fast5 offset_fast6 offset_lp0 offset_lp1 offset_lp2 offset_lp3 offset_lp4
+ offset_lp5 offset_lp6 vdd vss bucor
cl out 0 2p

.control
set wr_singlescale
set wr_vecnames
option reltol=$&tolerance

* COHERENT RECORD
* The tone runs from t = 0 and is recorded after the settling time, 30 divider time constants.
let step = 1/(tone*samples)
let stop = settle + periods/tone
save v(inp) v(out)
tran $&step $&stop $&settle $&maxstep
linearize v(inp) v(out)
wrdata thd.txt v(inp) v(out)
echo "tone $&tone" > thd_tone.txt
echo "periods $&periods" >> thd_tone.txt
.endc
.end
