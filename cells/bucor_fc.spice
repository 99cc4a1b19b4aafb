.subckt bucor_fc dp dn pg ng out ib vdd vss

* BIAS
xmb ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2  ; 1 uA from the bias block, the top sources' unit
xmbn bn ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2  ; 1 uA into the NMOS reference
xmbnd bn bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2  ; NMOS reference
xmbpc bpc bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2  ; 1 uA through the PMOS cascode bias
xmbpcd bpc bpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98  ; weak diode puts vbpc under the cascode's need
xmbnc bnc ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2  ; 1 uA through the NMOS cascode bias
xmbncd bnc bnc vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=2 ad=0.1305 as=0.1305 pd=1.48 ps=1.48  ; ns1 near 0.25 V, so the mirror and its resistor fit under ng at ff_hot

* CASCODE GATES
* Without these the gates of each cascode pair float near 40 MHz on a 1 uA diode and follow
* their sources through Cgs, which took half the cascodes' gm out of the local loops.
xcbpc bpc vdd sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6  ; 0.5 pF, ten times the cascodes' Cgs
xcbnc bnc vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6  ; 0.5 pF

* TOP SOURCES
xmt1 dp ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=24 m=24  ; 12 uA: 6 uA for the pair and 6 uA down the branch; L = 4 halves their mismatch, the largest part of this cell's offset
xmt2 dn ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=24 m=24  ; 12 uA

* CASCODES
* Hand figures at tt, out at 0.2 V, fast mode (low power in brackets). Each Cc closes a local
* loop through its cascode and output device: ws = gm/C at the cascode source and
* wL = gm_out Cc / (C_gate CL) with CL = 2.8 pF. The single-loop damping 0.5 sqrt(ws/wL) gives
* 0.24 (PMOS side) and 0.35 (NMOS side); the local bench measures both loops together.
xmpc1 pg bpc dp vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; 78 (19) uS on 1.2 pF at dp, ws = 10 (2.5) MHz; standard Vt keeps its gain with 0.2 V at ff_hot
xmpc2 nd bpc dn vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; mirror branch
xmnc1 ng bnc ns1 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; weak inversion, 132 (29) uS on 0.43 pF at ns1, ws = 49 (11) MHz
xmnc2 nd bnc ns2 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; mirror branch

* MIRROR
* The resistors set the current in fast mode, so the mirror devices can be small and the mirror
* pole at nd sits near 25 MHz instead of 16 MHz.
xmnm1 ns1 nd sm1 vss sky130_fd_pr__nfet_01v8 w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; 6 uA; 18 um2 for the low-power mode, where the resistor drops only 20 mV
xmnm2 ns2 nd sm2 vss sky130_fd_pr__nfet_01v8 w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; 6 uA
xrm1 sm1 vss vss sky130_fd_pr__res_high_po w=2 l=100  ; 16.6 kohm, 0.1 V at 6 uA
xrm2 sm2 vss vss sky130_fd_pr__res_high_po w=2 l=100

* COMPENSATION
* Cc returns into the cascode sources, so no right-half-plane zero appears in either mode.
* Three quarters of it go to the PMOS side, where the split gave the best damping and phase
* margin together (failure notes, local loops).
xccp dp out sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5  ; 0.85 pF, wL = 115 (28) uS x 0.85 pF / (0.13 pF x CL) = 43 (10) MHz
xccn ns1 out sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1  ; 0.30 pF, wL = 287 (48) uS x 0.30 pF / (0.05 pF x CL) = 98 (16) MHz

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
