* BUCOR input pair and replica, common-source tracking with all gates on the replica follower
.include cells/bucor_fc.spice
.include benches/trim_pins.inc

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
iib vdd ib 1u
rib vdd ib 100Meg
ifc ibfc 0 1u
rfc ibfc 0 100Meg
iibt ibt 0 0.5u
ribt ibt 0 100Meg
vfast fast 0 {vdd}

* PAIR AND REPLICA
* gp, gn and gr are one net, held by the replica follower at vref + Vsg as in the
* level shifter, so vcs and vcs_ref differ only by what the pair and replica do.
xdut gr gr dp dn vcs vcs_ref vref gr ib ibt fast
+ offset_fast0 offset_fast1 offset_fast2 offset_fast3 offset_fast4 offset_fast5 offset_fast6
+ offset_lp0 offset_lp1 offset_lp2 offset_lp3 offset_lp4 offset_lp5 offset_lp6 vdd vss bucor_pair
xmrf vss vref gr gr sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
cvcs vcs 0 0.2p
cvcsref vcs_ref 0 0.2p

* DRAIN LOADS
* The folded cascode takes dp and dn, with pg and ng held where the output stage keeps them.
xfc dp dn pg ng out ibfc vdd vss bucor_fc
vpg pg 0 dc {vdd-0.55}
vng ng 0 dc 0.55
vout out 0 dc {vdd/2}

.control
save vcs vcs_ref dp dn gr vref
op
echo "vcs_v = $&v(vcs)"
echo "dp_v = $&v(dp)"
echo "gr_v = $&v(gr)"
let track_mv = 1000 * (v(vcs) - v(vcs_ref))
echo "track_mv = $&track_mv"
.endc
.end
