Tian probe on two ideal loops of known loop gain
* An inverting VCVS with poles at f1 and f2 drives ro into an RC load, and
* the divider rf1, rf2 feeds the load back to its input. The probe breaks
* each loop between ro and the load, where both sides load it.
.param a0=4e3 f1=1k f2=4meg ro=2k rf1=10k rf2=10k
.param rl0=5k cl0=20p rl1=20k cl1=50p
.param twopi=6.283185307179586

* LEVEL 0
ea0 na0 0 0 fb0 {a0}
rp0 na0 np0 {1/(twopi*f1)}
cp0 np0 0 1
eb0 nb0 0 np0 0 1
rq0 nb0 nq0 {1/(twopi*f2)}
cq0 nq0 0 1
ec0 nc0 0 nq0 0 1
ro0 nc0 d0 {ro}
vt0 d0 x0 dc 0 ac 1
it0 0 x0 dc 0 ac 0
rl0 x0 0 {rl0}
cl0 x0 0 {cl0}
rf10 x0 fb0 {rf1}
rf20 fb0 0 {rf2}

* LEVEL 1
ea1 na1 0 0 fb1 {a0}
rp1 na1 np1 {1/(twopi*f1)}
cp1 np1 0 1
eb1 nb1 0 np1 0 1
rq1 nb1 nq1 {1/(twopi*f2)}
cq1 nq1 0 1
ec1 nc1 0 nq1 0 1
ro1 nc1 d1 {ro}
vt1 d1 x1 dc 0 ac 1
it1 0 x1 dc 0 ac 0
rl1 x1 0 {rl1}
cl1 x1 0 {cl1}
rf11 x1 fb1 {rf1}
rf21 fb1 0 {rf2}

.control
set wr_singlescale
set wr_vecnames
ac dec 7 10 100meg
wrdata loop_v0.txt v(x0) i(vt0)
wrdata loop_v1.txt v(x1) i(vt1)
alter @vt0[acmag]=0
alter @vt1[acmag]=0
alter @it0[acmag]=1
alter @it1[acmag]=1
ac dec 7 10 100meg
wrdata loop_i0.txt v(x0) i(vt0)
wrdata loop_i1.txt v(x1) i(vt1)
.endc
.end
