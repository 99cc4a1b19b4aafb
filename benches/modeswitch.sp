* BUCOR mode change, fast toggled both ways at three input levels
.include cells/bucor.spice
.include benches/trim_pins.inc
.param ibias=1u

* KLU factors the matrix of three buffers faster than the default solver, to within rounding.
.option klu

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* MODE
* Low power until 20 us, fast until 120 us, then low power again.
vfast fastsrc 0 pwl(0 0 20u 0 20.001u {vdd} 120u {vdd} 120.001u 0)
rfast fastsrc fast 1k

* BUFFERS
iib0 vdd ibias0 {ibias}
rib0 vdd ibias0 100Meg
vin0 insrc0 0 0.1
rin0 insrc0 inp0 1k
xdut0 inp0 out0 out0 fast ibias0
+ ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 cap0 cap1 cap2 cap3 cap4 offset_fast0 offset_fast1 offset_fast2
+ offset_fast3 offset_fast4 offset_fast5 offset_fast6 offset_lp0 offset_lp1 offset_lp2 offset_lp3 offset_lp4
+ offset_lp5 offset_lp6 vdd vss bucor
cl0 out0 0 2p

iib1 vdd ibias1 {ibias}
rib1 vdd ibias1 100Meg
vin1 insrc1 0 {vdd/2}
rin1 insrc1 inp1 1k
xdut1 inp1 out1 out1 fast ibias1
+ ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 cap0 cap1 cap2 cap3 cap4 offset_fast0 offset_fast1 offset_fast2
+ offset_fast3 offset_fast4 offset_fast5 offset_fast6 offset_lp0 offset_lp1 offset_lp2 offset_lp3 offset_lp4
+ offset_lp5 offset_lp6 vdd vss bucor
cl1 out1 0 2p

iib2 vdd ibias2 {ibias}
rib2 vdd ibias2 100Meg
vin2 insrc2 0 {vdd-0.1}
rin2 insrc2 inp2 1k
xdut2 inp2 out2 out2 fast ibias2
+ ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 cap0 cap1 cap2 cap3 cap4 offset_fast0 offset_fast1 offset_fast2
+ offset_fast3 offset_fast4 offset_fast5 offset_fast6 offset_lp0 offset_lp1 offset_lp2 offset_lp3 offset_lp4
+ offset_lp5 offset_lp6 vdd vss bucor
cl2 out2 0 2p

* PROBES
evcs0 vcs0 0 xdut0.xcore.vcs 0 1
evcsref0 vcsref0 0 xdut0.xcore.vcs_ref 0 1
evcs1 vcs1 0 xdut1.xcore.vcs 0 1
evcsref1 vcsref1 0 xdut1.xcore.vcs_ref 0 1
evcs2 vcs2 0 xdut2.xcore.vcs 0 1
evcsref2 vcsref2 0 xdut2.xcore.vcs_ref 0 1

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(fast) v(out0) v(vcs0) v(vcsref0) v(out1) v(vcs1) v(vcsref1) v(out2) v(vcs2) v(vcsref2)
tran 10n 250u 0 50n
wrdata modeswitch.txt v(vdd) v(fast) v(out0) v(vcs0) v(vcsref0) v(out1) v(vcs1) v(vcsref1) v(out2) v(vcs2) v(vcsref2)
.endc
.end
