* BUCOR gm-loop OTA, DC gain from vcs to vfb into the two divider loads
.param vcsref=0.49 ibota=2u vin_level=0.5

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
iib ib 0 {ibota}
rib ib 0 100Meg

* INPUTS
* vcs_ref and vcs come from the common sources of the replica and of the pair, whose
* impedances are a few kilohms.
vref refsrc 0 {vcsref}
rref refsrc vcs_ref 12k
vac acsrc 0 dc 0 ac 1
cac acsrc acin 1u
rac acin vcs 3k

* DC FEEDBACK
* vfb is held near the middle of its travel by a feedback path that opens far below
* the 1 Hz measurement.
vshift vfb fbtap dc {0.4*vdd - vcsref}
rfb fbtap vcs 100G

xdut vcs_ref vcs vfb ib vdd vss bucor_fbota

* DIVIDER LOADS
* Each shifter hangs 2C || R from vfb to its floating gate and C || 2R on to its input,
* with the floating gate's own capacitance to ground.
vin insrc 0 {vin_level*vdd}
rin insrc vin 1k
xcfa1 fga vfb sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xcfa2 fga vfb sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xcia fga vin sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xcga fga vss sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xrfa1 fga ra1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=1357
xrfa2 ra1 vfb vss sky130_fd_pr__res_xhigh_po w=0.35 l=1357
xria1 vin ra2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=1357
xria2 ra2 ra3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=1357
xria3 ra3 ra4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=1357
xria4 ra4 fga vss sky130_fd_pr__res_xhigh_po w=0.35 l=1357
xcfb1 fgb vfb sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xcfb2 fgb vfb sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xcib fgb vin sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xcgb fgb vss sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xrfb1 fgb rb1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=1357
xrfb2 rb1 vfb vss sky130_fd_pr__res_xhigh_po w=0.35 l=1357
xrib1 vin rb2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=1357
xrib2 rb2 rb3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=1357
xrib3 rb3 rb4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=1357
xrib4 rb4 fgb vss sky130_fd_pr__res_xhigh_po w=0.35 l=1357

.control
save vfb vcs vcs_ref
op
echo "vfb_v = $&v(vfb)"
echo "vcs_v = $&v(vcs)"
ac lin 1 1 1
let gain_db = db(v(vfb) / v(vcs))
echo "gain_db = $&gain_db"
.endc
.end
