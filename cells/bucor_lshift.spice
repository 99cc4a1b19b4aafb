.subckt bucor_lshift inp inn vfb vref gp gn gr ib ratio0 ratio1 ratio2 ratio3 ratio4 ratio5
+ cap0 cap1 cap2 cap3 cap4 vdd vss

* FOLLOWER SOURCES
* 4/4 units, 256 um2 for each source. Their current error reaches the pair gates through the
* follower gm, and at 64 um2 it was the largest share of the untrimmed offset. The W/L of each
* source is that of the 4/2 units before, so Vdsat and the headroom under gp are kept.
xmb ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4  ; 1 uA from the bias block
xmsp gp ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=16 m=16  ; 4 uA, wide for headroom under gp
xmsn gn ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=16 m=16  ; 4 uA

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
xrfbp2 rp5 rtp0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=1357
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
xrfbn2 rn5 rtn0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=1357

* RATIO TRIM
* Binary strips in series with the vfb arm of the inp divider, each shorted by a gate when its bit
* is low. The LSB of 10 kohm moves the ratio by 0.033 %, a slope of 0.5 mV/V at the output. The
* strips sit at the vfb end, so the switch junctions leak into a driven node. They are 2.85 um
* wide because the kit's voltage coefficient makes a short strip lose its resistance at some tens of
* volts, which Newton reaches when a code changes within a transient.
xrtp0 rtp0 rtp1 vss sky130_fd_pr__res_xhigh_po w=2.85 l=13.905  ; 10 kohm
xrtp1 rtp1 rtp2 vss sky130_fd_pr__res_xhigh_po w=2.85 l=27.874
xrtp2 rtp2 rtp3 vss sky130_fd_pr__res_xhigh_po w=2.85 l=55.815
xrtp3 rtp3 rtp4 vss sky130_fd_pr__res_xhigh_po w=2.85 l=111.70
xrtp4 rtp4 rtp5 vss sky130_fd_pr__res_xhigh_po w=2.85 l=223.45
xrtp5 rtp5 vfb vss sky130_fd_pr__res_xhigh_po w=2.85 l=446.99  ; 320 kohm, the only strip in at mid-range
xsrn0 rtp0 ratiob0 rtp1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; under 1 kohm at ss_cold, so a step stays within half an LSB
xsrp0 rtp0 ratio0 rtp1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; carries vfb near 1 V at 1.62 V
xsrn1 rtp1 ratiob1 rtp2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsrp1 rtp1 ratio1 rtp2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsrn2 rtp2 ratiob2 rtp3 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsrp2 rtp2 ratio2 rtp3 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsrn3 rtp3 ratiob3 rtp4 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsrp3 rtp3 ratio3 rtp4 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsrn4 rtp4 ratiob4 rtp5 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsrp4 rtp4 ratio4 rtp5 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsrn5 rtp5 ratiob5 vfb vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsrp5 rtp5 ratio5 vfb vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xirp0 ratiob0 ratio0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; bit inverters
xirn0 ratiob0 ratio0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xirp1 ratiob1 ratio1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xirn1 ratiob1 ratio1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xirp2 ratiob2 ratio2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xirn2 ratiob2 ratio2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xirp3 ratiob3 ratio3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xirn3 ratiob3 ratio3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xirp4 ratiob4 ratio4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xirn4 ratiob4 ratio4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xirp5 ratiob5 ratio5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xirn5 ratiob5 ratio5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RATIO TRIM, INN DIVIDER
* The same strips and gates held at mid-range, so both arms match.
xrtn0 rtn0 rtn1 vss sky130_fd_pr__res_xhigh_po w=2.85 l=13.905
xrtn1 rtn1 rtn2 vss sky130_fd_pr__res_xhigh_po w=2.85 l=27.874
xrtn2 rtn2 rtn3 vss sky130_fd_pr__res_xhigh_po w=2.85 l=55.815
xrtn3 rtn3 rtn4 vss sky130_fd_pr__res_xhigh_po w=2.85 l=111.70
xrtn4 rtn4 rtn5 vss sky130_fd_pr__res_xhigh_po w=2.85 l=223.45
xrtn5 rtn5 vfb vss sky130_fd_pr__res_xhigh_po w=2.85 l=446.99
xsnn0 rtn0 vdd rtn1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsnp0 rtn0 vss rtn1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsnn1 rtn1 vdd rtn2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsnp1 rtn1 vss rtn2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsnn2 rtn2 vdd rtn3 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsnp2 rtn2 vss rtn3 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsnn3 rtn3 vdd rtn4 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsnp3 rtn3 vss rtn4 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsnn4 rtn4 vdd rtn5 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsnp4 rtn4 vss rtn5 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsnn5 rtn5 vss vfb vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsnp5 rtn5 vdd vfb vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* CAPACITOR TRIM
* A small MIM in series with a bank of unit MIMs divides each unit down to 0.5 fF at the
* floating gate. A high bit puts its units on the input side, a low bit on the vfb side, so the
* bank only moves charge between the two arms. The node between the MIMs carries no junction and
* holds its charge, which sets no DC level anywhere. The PMOS gates are 0.5 um long. At 0.15 um an
* off PMOS leaked 6 to 8 nA from inp to vfb through its bank node at ff and 100 C with inp 0.1 V
* under VDD, which halved the input resistance.
xctp fgp xcp sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8  ; 17 fF, a unit of the bank sets 0.5 fF at fgp
xcbp0 xcp bcp0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2  ; 9.2 fF unit
xcbp1 xcp bcp1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=2 m=2
xcbp2 xcp bcp2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=4 m=4
xcbp3 xcp bcp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=8 m=8
xcbp4 xcp bcp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=16 m=16
xscin0 inp cap0 bcp0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum size, only charges the bank
xscip0 inp capb0 bcp0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; 0.5 um long, off leakage under 10 pA at ff, 100 C
xscfn0 vfb capb0 bcp0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xscfp0 vfb cap0 bcp0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xscin1 inp cap1 bcp1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xscip1 inp capb1 bcp1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xscfn1 vfb capb1 bcp1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xscfp1 vfb cap1 bcp1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xscin2 inp cap2 bcp2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xscip2 inp capb2 bcp2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xscfn2 vfb capb2 bcp2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xscfp2 vfb cap2 bcp2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xscin3 inp cap3 bcp3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xscip3 inp capb3 bcp3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xscfn3 vfb capb3 bcp3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xscfp3 vfb cap3 bcp3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xscin4 inp cap4 bcp4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xscip4 inp capb4 bcp4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xscfn4 vfb capb4 bcp4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xscfp4 vfb cap4 bcp4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xicp0 capb0 cap0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; bit inverters
xicn0 capb0 cap0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xicp1 capb1 cap1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xicn1 capb1 cap1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xicp2 capb2 cap2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xicn2 capb2 cap2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xicp3 capb3 cap3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xicn3 capb3 cap3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xicp4 capb4 cap4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xicn4 capb4 cap4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CAPACITOR TRIM, INN DIVIDER
* The same MIMs and gates held at mid-range (code 16: the largest unit group on inn).
xctn fgn xcn sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcbn0 xcn bcn0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcbn1 xcn bcn1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=2 m=2
xcbn2 xcn bcn2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=4 m=4
xcbn3 xcn bcn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=8 m=8
xcbn4 xcn bcn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=16 m=16
xsmin0 inn vss bcn0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsmip0 inn vdd bcn0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsmfn0 vfb vdd bcn0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsmfp0 vfb vss bcn0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsmin1 inn vss bcn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsmip1 inn vdd bcn1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsmfn1 vfb vdd bcn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsmfp1 vfb vss bcn1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsmin2 inn vss bcn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsmip2 inn vdd bcn2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsmfn2 vfb vdd bcn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsmfp2 vfb vss bcn2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsmin3 inn vss bcn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsmip3 inn vdd bcn3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsmfn3 vfb vdd bcn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsmfp3 vfb vss bcn3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsmin4 inn vdd bcn4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsmip4 inn vss bcn4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsmfn4 vfb vss bcn4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsmfp4 vfb vdd bcn4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends bucor_lshift
