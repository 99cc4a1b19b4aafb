.subckt bucor_out pg ng out ib vdd vss

* OUTPUT DEVICES
xmpo out pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 mult=14 m=14  ; 16 uA quiescent, seven times mrp1; L = 1.5 keeps 0.26 V of Vsg in low power at ff_hot for the top source and cascode under pg
xmno out ng vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=14 m=14  ; 16 uA quiescent, seven times mrn1

* CLASS-AB CONTROL
xmabp ng abp pg vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=3 m=3  ; 3 uA, half the branch, at the density of mrp2
xmabn pg abn ng vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=3 m=3  ; 3 uA at the density of mrn2

* STACKS
* The bias block sends 4 uA in fast mode and 0.5 uA in low power, so the stacks run at 2 uA and
* 0.25 uA: 8:1 puts the low-power quiescent current near 2 uA, where the local loops keep their damping.
xmb ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8  ; 4 uA from the bias block
xmbs abn ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4  ; 2 uA into the NMOS stack
xmrn2 abn abn an vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2  ; replica of mabn
xmrn1 an an vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2  ; replica of mno
xmbn bn ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2  ; 1 uA into the NMOS reference
xmbnd bn bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2  ; NMOS reference
xmbns abp bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4  ; 2 uA out of the PMOS stack
xmrp2 abp abp ap vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=2 m=2  ; replica of mabp
xmrp1 ap ap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 mult=2 m=2  ; replica of mpo

* WIRING
cw_pg pg vss 10f
cw_ng ng vss 10f
cw_abp abp vss 5f
cw_abn abn vss 5f
cw_ap ap vss 5f
cw_an an vss 5f
cw_bn bn vss 5f
cw_ib ib vss 5f
cw_out out vss 30f  ; output and inn wiring
.ends bucor_out
