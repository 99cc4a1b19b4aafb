* TRIM PINS
* Each word is held at a parameter code, mid-range unless a deck sets it. A bit is
* floor(code/2^k) mod 2, driven through 1 kohm into 1 nF. The 1 us edges keep Newton on the
* physical branch of the divider strips when a deck changes a code within a transient.
.param ratio_code=32 cap_code=16 offset_fast_code=64 offset_lp_code=64
.func trimbit(code, k) {vdd*(floor(code/2**k) - 2*floor(code/2**(k+1)))}
vratio0 ratio0s 0 {trimbit(ratio_code, 0)}
vratio1 ratio1s 0 {trimbit(ratio_code, 1)}
vratio2 ratio2s 0 {trimbit(ratio_code, 2)}
vratio3 ratio3s 0 {trimbit(ratio_code, 3)}
vratio4 ratio4s 0 {trimbit(ratio_code, 4)}
vratio5 ratio5s 0 {trimbit(ratio_code, 5)}
vcap0 cap0s 0 {trimbit(cap_code, 0)}
vcap1 cap1s 0 {trimbit(cap_code, 1)}
vcap2 cap2s 0 {trimbit(cap_code, 2)}
vcap3 cap3s 0 {trimbit(cap_code, 3)}
vcap4 cap4s 0 {trimbit(cap_code, 4)}
voffset_fast0 offset_fast0s 0 {trimbit(offset_fast_code, 0)}
voffset_fast1 offset_fast1s 0 {trimbit(offset_fast_code, 1)}
voffset_fast2 offset_fast2s 0 {trimbit(offset_fast_code, 2)}
voffset_fast3 offset_fast3s 0 {trimbit(offset_fast_code, 3)}
voffset_fast4 offset_fast4s 0 {trimbit(offset_fast_code, 4)}
voffset_fast5 offset_fast5s 0 {trimbit(offset_fast_code, 5)}
voffset_fast6 offset_fast6s 0 {trimbit(offset_fast_code, 6)}
voffset_lp0 offset_lp0s 0 {trimbit(offset_lp_code, 0)}
voffset_lp1 offset_lp1s 0 {trimbit(offset_lp_code, 1)}
voffset_lp2 offset_lp2s 0 {trimbit(offset_lp_code, 2)}
voffset_lp3 offset_lp3s 0 {trimbit(offset_lp_code, 3)}
voffset_lp4 offset_lp4s 0 {trimbit(offset_lp_code, 4)}
voffset_lp5 offset_lp5s 0 {trimbit(offset_lp_code, 5)}
voffset_lp6 offset_lp6s 0 {trimbit(offset_lp_code, 6)}
rratio0 ratio0s ratio0 1k
rratio1 ratio1s ratio1 1k
rratio2 ratio2s ratio2 1k
rratio3 ratio3s ratio3 1k
rratio4 ratio4s ratio4 1k
rratio5 ratio5s ratio5 1k
rcap0 cap0s cap0 1k
rcap1 cap1s cap1 1k
rcap2 cap2s cap2 1k
rcap3 cap3s cap3 1k
rcap4 cap4s cap4 1k
roffset_fast0 offset_fast0s offset_fast0 1k
roffset_fast1 offset_fast1s offset_fast1 1k
roffset_fast2 offset_fast2s offset_fast2 1k
roffset_fast3 offset_fast3s offset_fast3 1k
roffset_fast4 offset_fast4s offset_fast4 1k
roffset_fast5 offset_fast5s offset_fast5 1k
roffset_fast6 offset_fast6s offset_fast6 1k
roffset_lp0 offset_lp0s offset_lp0 1k
roffset_lp1 offset_lp1s offset_lp1 1k
roffset_lp2 offset_lp2s offset_lp2 1k
roffset_lp3 offset_lp3s offset_lp3 1k
roffset_lp4 offset_lp4s offset_lp4 1k
roffset_lp5 offset_lp5s offset_lp5 1k
roffset_lp6 offset_lp6s offset_lp6 1k
cratio0 ratio0 0 1n
cratio1 ratio1 0 1n
cratio2 ratio2 0 1n
cratio3 ratio3 0 1n
cratio4 ratio4 0 1n
cratio5 ratio5 0 1n
ccap0 cap0 0 1n
ccap1 cap1 0 1n
ccap2 cap2 0 1n
ccap3 cap3 0 1n
ccap4 cap4 0 1n
coffset_fast0 offset_fast0 0 1n
coffset_fast1 offset_fast1 0 1n
coffset_fast2 offset_fast2 0 1n
coffset_fast3 offset_fast3 0 1n
coffset_fast4 offset_fast4 0 1n
coffset_fast5 offset_fast5 0 1n
coffset_fast6 offset_fast6 0 1n
coffset_lp0 offset_lp0 0 1n
coffset_lp1 offset_lp1 0 1n
coffset_lp2 offset_lp2 0 1n
coffset_lp3 offset_lp3 0 1n
coffset_lp4 offset_lp4 0 1n
coffset_lp5 offset_lp5 0 1n
coffset_lp6 offset_lp6 0 1n
