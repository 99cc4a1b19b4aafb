Parallel RLC tanks of known damping in place of the buffer's nodes
* Each tank has L = 1 uH and C = 100 pF, so f0 = 15.92 MHz and the damping is
* 50 ohm / R. Every file holds three levels, and ns1 level 2 is the least damped.

it0 0 t0 dc 0 ac 1
rt0 t0 0 100
lt0 t0 0 1u
ct0 t0 0 100p

it1 0 t1 dc 0 ac 1
rt1 t1 0 100
lt1 t1 0 1u
ct1 t1 0 100p

it2 0 t2 dc 0 ac 1
rt2 t2 0 100
lt2 t2 0 1u
ct2 t2 0 100p

.control
set wr_singlescale
set wr_vecnames

* out: damping 0.5 0.4 0.3
alter rt0 = 100
alter rt1 = 125
alter rt2 = 166.667
ac dec 100 10k 3g
let z0 = v(t0)
let z1 = v(t1)
let z2 = v(t2)
wrdata local_out.txt z0 z1 z2

* dp: damping 0.6 0.45 0.35
alter rt0 = 83.3333
alter rt1 = 111.111
alter rt2 = 142.857
ac dec 100 10k 3g
let z0 = v(t0)
let z1 = v(t1)
let z2 = v(t2)
wrdata local_dp.txt z0 z1 z2

* ns1: damping 0.5 0.3 0.2
alter rt0 = 100
alter rt1 = 166.667
alter rt2 = 250
ac dec 100 10k 3g
let z0 = v(t0)
let z1 = v(t1)
let z2 = v(t2)
wrdata local_ns1.txt z0 z1 z2

* pg: damping 0.25 0.7 0.7
alter rt0 = 200
alter rt1 = 71.4286
alter rt2 = 71.4286
ac dec 100 10k 3g
let z0 = v(t0)
let z1 = v(t1)
let z2 = v(t2)
wrdata local_pg.txt z0 z1 z2

* ng: damping 0.8 0.8 0.8
alter rt0 = 62.5
alter rt1 = 62.5
alter rt2 = 62.5
ac dec 100 10k 3g
let z0 = v(t0)
let z1 = v(t1)
let z2 = v(t2)
wrdata local_ng.txt z0 z1 z2
.endc
.end
