.subckt bucor_open inp inn out fast ibias vfb_ota vfb_ls vdd vss
xbias ibias fast ib_ls ib_pair ib_ota ib_fc ib_out vdd vss bucor_bias
xls inp inn vfb_ls vref gp gn gr ib_ls vdd vss bucor_lshift
xpair gp gn dp dn vcs vcs_ref vref gr ib_pair vdd vss bucor_pair
xota vcs_ref vcs vfb_ota ib_ota vdd vss bucor_fbota
xfc dp dn pg ng out ib_fc vdd vss bucor_fc
xout pg ng out ib_out vdd vss bucor_out
.ends bucor_open

.subckt bucor inp inn out fast ibias vdd vss
xcore inp inn out fast ibias vfb vfb vdd vss bucor_open
.ends bucor
