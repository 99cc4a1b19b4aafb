* BUCOR model block, bucor_fc and bucor_out driven by the pair's drain currents at three output levels
.include cells/bucor.spice
.include benches/trim_pins.inc
.include model_hold.spice
.param fast=1 ibias=1u level=0.5

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
iib vdd ibias {ibias}
rib vdd ibias 100Meg
vfast fastsrc 0 {fast*vdd}
rfast fastsrc fast 1k
xbias ibias fast ib_ls ib_pair ib_ota ib_fc ib_out ib_trim vdd vss bucor_bias
vibota ib_ota vdd dc 0

* INPUT STAGE AS THE LOAD ON OUT
* inn is tied to out as in the buffer. The pair's drains and vfb are held at the values of the gm
* block at mid-supply, so the input stage loads out without closing the loop. vfb moves against
* the input by half of it, as the dividers need to keep the floating gates in place.
vin insrc 0 {level*vdd}
rin insrc inp 1k
xls inp out vfb vref gp gn gr ib_ls
+ ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 cap0 cap1 cap2 cap3 cap4 vdd vss bucor_lshift
xpair gp gn pdp pdn vcs vcs_ref vref gr ib_pair ib_trim fast
+ offset_fast0 offset_fast1 offset_fast2 offset_fast3 offset_fast4 offset_fast5 offset_fast6
+ offset_lp0 offset_lp1 offset_lp2 offset_lp3 offset_lp4 offset_lp5 offset_lp6 vdd vss bucor_pair
vpdp pdp 0 dc {vdphold}
vpdn pdn 0 dc {vdnhold}
vvfb vfb 0 dc {vfbhold-(level-0.5)*vdd/2}
cl out 0 2p

* SECOND STAGE
isp dp 0 dc {idphold} ac 0.5
isn dn 0 dc {idnhold} ac 0.5 180
xfc dp dn pg ng out ib_fc vdd vss bucor_fc
xout pg ng out ib_out vdd vss bucor_out

* SERVO
* A proportional-integral current into dp holds out at the level. Its admittance
* gservo*(1 + fservo/jf) is taken out of the measured transimpedance afterwards.
vmid mid 0 dc {level*vdd}
gsp 0 dp out mid {gservo}
gsi 0 int out mid {gservo*6.283185307*fservo*1n}
csi int 0 1n
gsq 0 dp int 0 1

.control
set wr_singlescale
set wr_vecnames
save v(out)
foreach frac 0.111111 0.5 0.888889
  alterparam level = $frac
  reset
  ac dec 20 10 1g
  wrdata model_stage2_{$frac}.txt v(out)
end
.endc
.end
