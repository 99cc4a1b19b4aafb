.subckt bucor_lshift inp inn vfb vref gp gn gr ib vdd vss

* FOLLOWER SOURCES
xmb ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2  ; 1 uA from the bias block
xmsp gp ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8  ; 4 uA, wide for headroom under gp
xmsn gn ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8  ; 4 uA

* FOLLOWERS
xmfp vss fgp gp gp sky130_fd_pr__pfet_01v8_lvt w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58  ; 400 um2 for 0.54 mV sigma, short and wide for a low Vsg
xmfn vss fgn gn gn sky130_fd_pr__pfet_01v8_lvt w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58  ; bulk on source keeps the gain near 1
xmrf vss vref gr gr sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58  ; replica follower at a quarter of the width and current, drawn with the two above

* DIVIDERS
* Unit MIM of 0.75 pF (two make C) and unit strip of 10 Mohm, so both dividers are built of
* identical parts and every group of the layout arrays can be common-centroid.
xcinp_a fgp inp sky130_fd_pr__cap_mim_m3_1 w=19.235 l=19.235  ; C from the input
xcinp_b fgp inp sky130_fd_pr__cap_mim_m3_1 w=19.235 l=19.235
xcfbp_a fgp vfb sky130_fd_pr__cap_mim_m3_1 w=19.235 l=19.235  ; 2C from vfb
xcfbp_b fgp vfb sky130_fd_pr__cap_mim_m3_1 w=19.235 l=19.235
xcfbp_c fgp vfb sky130_fd_pr__cap_mim_m3_1 w=19.235 l=19.235
xcfbp_d fgp vfb sky130_fd_pr__cap_mim_m3_1 w=19.235 l=19.235
xrinp1 inp rp1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=1357  ; 2R = 40 Mohm from the input
xrinp2 rp1 rp2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=1357
xrinp3 rp2 rp3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=1357
xrinp4 rp3 fgp vss sky130_fd_pr__res_xhigh_po w=0.35 l=1357
xrfbp1 fgp rp5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=1357  ; R = 20 Mohm from vfb
xrfbp2 rp5 vfb vss sky130_fd_pr__res_xhigh_po w=0.35 l=1357
xcinn_a fgn inn sky130_fd_pr__cap_mim_m3_1 w=19.235 l=19.235  ; C from the input
xcinn_b fgn inn sky130_fd_pr__cap_mim_m3_1 w=19.235 l=19.235
xcfbn_a fgn vfb sky130_fd_pr__cap_mim_m3_1 w=19.235 l=19.235  ; 2C from vfb
xcfbn_b fgn vfb sky130_fd_pr__cap_mim_m3_1 w=19.235 l=19.235
xcfbn_c fgn vfb sky130_fd_pr__cap_mim_m3_1 w=19.235 l=19.235
xcfbn_d fgn vfb sky130_fd_pr__cap_mim_m3_1 w=19.235 l=19.235
xrinn1 inn rn1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=1357  ; 2R = 40 Mohm from the input
xrinn2 rn1 rn2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=1357
xrinn3 rn2 rn3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=1357
xrinn4 rn3 fgn vss sky130_fd_pr__res_xhigh_po w=0.35 l=1357
xrfbn1 fgn rn5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=1357  ; R = 20 Mohm from vfb
xrfbn2 rn5 vfb vss sky130_fd_pr__res_xhigh_po w=0.35 l=1357

.ends bucor_lshift
