.subckt bucor_open inp inn out fast ibias vfb_ota vfb_ls ratio0 ratio1 ratio2 ratio3 ratio4 ratio5
+ cap0 cap1 cap2 cap3 cap4 offset_fast0 offset_fast1 offset_fast2 offset_fast3 offset_fast4 offset_fast5
+ offset_fast6 offset_lp0 offset_lp1 offset_lp2 offset_lp3 offset_lp4 offset_lp5 offset_lp6 vdd vss
xbias ibias fast ib_ls ib_pair ib_ota ib_fc ib_out ib_trim vdd vss bucor_bias
xls inp inn vfb_ls vref gp gn gr ib_ls ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 cap0 cap1 cap2 cap3 cap4
+ vdd vss bucor_lshift
xpair gp gn dp dn vcs vcs_ref vref gr ib_pair ib_trim fast offset_fast0 offset_fast1 offset_fast2
+ offset_fast3 offset_fast4 offset_fast5 offset_fast6 offset_lp0 offset_lp1 offset_lp2 offset_lp3 offset_lp4
+ offset_lp5 offset_lp6 vdd vss bucor_pair
xota vcs_ref vcs vfb_ota ib_ota vdd vss bucor_fbota
xfc dp dn pg ng out ib_fc vdd vss bucor_fc
xout pg ng out ib_out vdd vss bucor_out
.ends bucor_open

.subckt bucor inp inn out fast ibias ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 cap0 cap1 cap2 cap3 cap4
+ offset_fast0 offset_fast1 offset_fast2 offset_fast3 offset_fast4 offset_fast5 offset_fast6 offset_lp0
+ offset_lp1 offset_lp2 offset_lp3 offset_lp4 offset_lp5 offset_lp6 vdd vss
xcore inp inn out fast ibias vfb vfb ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 cap0 cap1 cap2 cap3 cap4
+ offset_fast0 offset_fast1 offset_fast2 offset_fast3 offset_fast4 offset_fast5 offset_fast6 offset_lp0
+ offset_lp1 offset_lp2 offset_lp3 offset_lp4 offset_lp5 offset_lp6 vdd vss bucor_open
.ends bucor
