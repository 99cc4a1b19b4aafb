.subckt bucor_pair gp gn dp dn vcs vcs_ref vref gr ib vdd vss

* INPUT PAIR
xm1 dp gp vcs vss sky130_fd_pr__nfet_01v8 w=25 l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58  ; 50 um2 for 0.67 mV sigma, weak inversion at 6 uA
xm2 dn gn vcs vss sky130_fd_pr__nfet_01v8 w=25 l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58  ; 50 um2

* TAILS
xmb ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2  ; 1 uA from the bias block
xmtail vcs ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=24 m=24  ; 12 uA fast, 2.4 uA low power
xmrtail vcs_ref ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=6 m=6  ; replica tail at k = 1/4

* REPLICA
xmrp pr ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2  ; 1 uA for the replica follower source
xmrpd pr pr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2  ; as the follower sources
xmrs gr pr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2  ; 1 uA into the replica follower, a quarter of a follower's
xmr vdd gr vcs_ref vss sky130_fd_pr__nfet_01v8 w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58  ; half of M1 at 3 uA, the density of M1 at 6 uA

* VREF DIVIDER
* 0.42 VDD from two strips in the ratio 29:21, about 0.1 uA. The low vref leaves the
* followers room above their common mode at ss_cold.
xrtop vdd vref vss sky130_fd_pr__res_xhigh_po w=0.35 l=1160
xrbot vref vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=840
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  ; filters the divider noise

.ends bucor_pair
