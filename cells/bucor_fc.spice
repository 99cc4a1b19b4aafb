.subckt bucor_fc dp dn pg ng out ib vdd vss

* BIAS
xmb ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2  ; 1 uA from the bias block
xmbn bn ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2  ; 1 uA into the NMOS reference
xmbnd bn bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2  ; NMOS reference
xmbpc bpc bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2  ; 1 uA through the PMOS cascode bias
xmbpcd bpc bpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98  ; weak diode puts vbpc under the cascode's need
xmbnc bnc ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2  ; 1 uA through the NMOS cascode bias
xmbncd bnc bnc vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=4 ad=0.1305 as=0.1305 pd=1.48 ps=1.48  ; weak diode keeps the mirror saturated

* TOP SOURCES
xmt1 dp ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=24 m=24  ; 12 uA: 6 uA for the pair and 6 uA down the branch
xmt2 dn ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=24 m=24  ; 12 uA

* CASCODES
xmpc1 pg bpc dp vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; output branch
xmpc2 nd bpc dn vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; mirror branch
xmnc1 ng bnc ns1 vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; output branch
xmnc2 nd bnc ns2 vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; mirror branch

* MIRROR
xmnm1 ns1 nd vss vss sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; 6 uA, long for low noise and matching
xmnm2 ns2 nd vss vss sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; 6 uA

* COMPENSATION
* Cc returns into the cascode sources, so no right-half-plane zero appears in either mode.
xccp dp out sky130_fd_pr__cap_mim_m3_1 w=17.88 l=17.88  ; 0.65 pF to the PMOS cascode source, sized for GBW at ss_hot with the drawn floating gates
xccn ns1 out sky130_fd_pr__cap_mim_m3_1 w=17.88 l=17.88  ; 0.65 pF to the NMOS cascode source

* WIRING
cw_pg pg vss 10f
cw_ng ng vss 10f
cw_nd nd vss 10f
cw_ns1 ns1 vss 10f
cw_ns2 ns2 vss 5f
cw_bpc bpc vss 5f
cw_bnc bnc vss 5f
cw_bn bn vss 5f
cw_ib ib vss 5f
.ends bucor_fc
