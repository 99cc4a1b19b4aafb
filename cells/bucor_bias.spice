.subckt bucor_bias ibias fast ib_ls ib_pair ib_ota ib_fc ib_out ib_trim vdd vss

* REFERENCE
xmref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2  ; two units of 0.5 uA, long for matching

* MODE FINGERS
xmfix pm ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; one unit always on
xmfast pm gsw vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4  ; four more in fast mode, 5:1
xmtn ibias fast gsw vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; gate switch, minimum size
xmtp ibias fastb gsw vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum size
xmgoff gsw fastb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; parks the fingers at vss
xminvp fastb fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; mode inverter
xminvn fastb fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; mode inverter

* MASTER LINE
xmpm pm pm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=5 m=5  ; 2.5 uA fast, 0.5 uA low power
xmppair ib_pair pm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2  ; 1 uA into the pair
xmpnl nl pm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2  ; 1 uA into the sink line
xmnl nl nl vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2  ; sink line reference

* SINK OUTPUTS
xmnls ib_ls nl vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2  ; 1 uA fast, 0.2 uA low power
xmnfc ib_fc nl vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2  ; 1 uA fast, 0.2 uA low power
xmnout ib_out nl vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=5 m=5  ; 2.5 uA fast, 0.5 uA low power
xmnoutf ib_out gsw vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=3 m=3  ; 1.5 uA more in fast mode, so the output stage scales 8:1
* The gm-loop OTA keeps most of its current in low-power mode, so vfb slews quickly after a step.
xmnota ib_ota ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 0.5 uA in both modes
xmnotaf ib_ota nl vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=3 m=3  ; 1.5 uA more in fast mode, 0.3 uA in low power
xmntrim ib_trim ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 0.5 uA in both modes for the offset trim

* WIRING
cw_ibias ibias vss 10f
cw_pm pm vss 10f
cw_nl nl vss 10f
cw_gsw gsw vss 10f
cw_fastb fastb vss 10f
.ends bucor_bias
