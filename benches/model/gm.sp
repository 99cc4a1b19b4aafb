* BUCOR model block, input stage into bucor_fc with pg, ng and out held
.include cells/bucor.spice
.include benches/trim_pins.inc
.param fast=1 level=0.5 ibias=1u

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
iib vdd ibias {ibias}
rib vdd ibias 100Meg
vfast fastsrc 0 {fast*vdd}
rfast fastsrc fast 1k

* INPUTS
vcm cm 0 dc {level*vdd}
vip insrc cm dc 0 ac 0.5
vin cm insrcn dc 0 ac 0.5
rinp insrc inp 1k
rinn insrcn inn 1k

* INPUT STAGE INTO THE FOLDED CASCODE
xbias ibias fast ib_ls ib_pair ib_ota ib_fc ib_out ib_trim vdd vss bucor_bias
xls inp inn vfb vref gp gn gr ib_ls
+ ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 cap0 cap1 cap2 cap3 cap4 vdd vss bucor_lshift
xpair gp gn pdp pdn vcs vcs_ref vref gr ib_pair ib_trim fast
+ offset_fast0 offset_fast1 offset_fast2 offset_fast3 offset_fast4 offset_fast5 offset_fast6
+ offset_lp0 offset_lp1 offset_lp2 offset_lp3 offset_lp4 offset_lp5 offset_lp6 vdd vss bucor_pair
vsdp dp pdp 0
vsdn dn pdn 0
xota vcs_ref vcs vfb ib_ota vdd vss bucor_fbota
xfc dp dn pg ng out ib_fc vdd vss bucor_fc
vibout ib_out vdd dc 0

* HELD NODES
vpg pg 0 dc {vdd-0.55}
vng ng 0 dc 0.55
vout out 0 dc {vdd/2}

.control
* OPERATING POINT AT MID-SUPPLY
alterparam level = 0.5
reset
op
let idc = i(vpg) + i(vng)
let vfbdc = v(vfb)
let vdpdc = v(dp)
let vdndc = v(dn)
let idpdc = i(vsdp)
let idndc = i(vsdn)
echo "idc vfb vdp vdn idp idn" > model_op.txt
echo "$&idc $&vfbdc $&vdpdc $&vdndc $&idpdc $&idndc" >> model_op.txt

* GM AGAINST COMMON MODE
* At mid-supply the sweep runs on to 30 MHz, so the model sees the input stage's response up to
* past the crossover.
echo "level gm" > model_gm.txt
echo "frequency gm_real gm_imag" > model_gm_response.txt
foreach frac 0 0.5 1
  alterparam level = $frac
  reset
  ac dec 10 10k 30meg
  let gm = real(i(vpg) + i(vng))
  let first = gm[0]
  echo "$frac $&first" >> model_gm.txt
  if $frac = 0.5
    let gmc = i(vpg) + i(vng)
    let gmr = real(gmc)
    let gmi = imag(gmc)
    let k = 0
    while k < length(gmr)
      let f = real(frequency[k])
      let re = gmr[k]
      let im = gmi[k]
      echo "$&f $&re $&im" >> model_gm_response.txt
      let k = k + 1
    end
  end
end
.endc
.end
