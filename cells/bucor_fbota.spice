.subckt bucor_fbota vcs_ref vcs vfb ib vdd vss

* TAIL
xmb ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2  ; 2 uA from the bias block, also the PMOS cascode gate
xmtail tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=3 m=3  ; 3 uA fast, 1.2 uA low power

* CASCODE BIAS
xmbn vbn ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; a quarter unit, 0.1 uA in low power
xmnbias vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; denser than the mirrors, puts their drains 0.15 V above vss

* INPUTS
* vcs_ref drives the side whose current pulls vfb down, so vfb rises with vcs_ref - vcs.
xma da vcs_ref tail tail sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58  ; weak inversion for gm, 64 um2 since the pair sets most of the random offset
xmbb db vcs tail tail sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58  ; lvt so the inputs fit above vcs at ss_cold

* MIRRORS
* Low-voltage cascodes hold all mirror drains at the same voltage, so the ratios stay put while vfb
* moves from 0.26 V to 1.2 V. The cascode gates sit on bias nodes, which keeps the mirror poles well
* above the gm-loop crossover. Ratio 4 goes to vfb and ratio 1 to dc, so little current is spent in dc.
xmna sa da vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; short for a fast mirror pole
xmnac da vbn sa vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; lvt under the regular diode on vbn gives the 0.15 V drain
xmnao so da vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=4 m=4  ; ratio 4 into vfb
xmnaoc vfb vbn so vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=4 m=4  ; long for output resistance
xmnb sb db vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; as xmna
xmnbc db vbn sb vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; as xmnac
xmnbo sbo db vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; ratio 1 into dc
xmnboc dc vbn sbo vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; matches the drain of xmnb
xmpc sc dc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; weak inversion, so dc stays above 0.45 V at ss_cold
xmpcc dc ib sc vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; sparse against xmb, puts sc 0.14 V to 0.21 V below vdd
xmpco sco dc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=4 m=4  ; ratio 4 into vfb
xmpcoc vfb ib sco vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=4 m=4  ; as xmpcc

* VFB LOAD
xcvfb vfb vss sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58  ; 3.0 pF holds vfb against the input step coupled through the dividers

.ends bucor_fbota
