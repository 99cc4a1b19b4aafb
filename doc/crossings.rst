Crossings
=========

The locked corners move the passives with the transistors. The specification's
ranges also allow the crossings below, which we run once outside CI with
``make crossings`` (configuration sweeps/crossings.toml). bucor_lshift, bucor_pair and
bucor_fbota are simulated from their extracted layouts and the other blocks from their
schematics, with operating points from the transient op, as in signoff/bucor.toml.

- ss_cold_lowrc: ss transistors, 1.62 V, 0 C, low res_xhigh_po and low MIM.
- ff_hot_highrc: ff transistors, 1.98 V, 100 C, high res_xhigh_po and high MIM.
- ff_hot_1v62: ff transistors and low passives at 100 C, at the low supply of 1.62 V.

The first run of the crossings, on the schematic, found the low-power step at ss_cold_lowrc at
20.5 us against 10 us (see Design failures, fast step at ss_cold). The followers were reshaped.
The table is from the ``make crossings`` run of 2026-12-26 on the netlists of commit 96f35ce
(the damped local loops), each figure the worst over the bench's levels. Every figure meets
its row.

=========================  ===============  ====  ===============  ===============  ===============
Figure                     Limit            Mode  ss_cold_lowrc    ff_hot_highrc    ff_hot_1v62
=========================  ===============  ====  ===============  ===============  ===============
track.err_mv               ≤ 10             fast  0.483            1.08             0.675
track.err_mv               ≤ 10             lp    2.53             4.9              3.67
gmsweep.gm_var_pct         ≤ 3              fast  0.0698           0.00743          0.0231
gmsweep.gm_var_pct         ≤ 3              lp    0.0674           0.0202           0.0379
loop.gbw_mhz               ≥ 3              fast  5.15             3.48             4.1
loop.gbw_mhz               ≥ 0.6            lp    1.35             0.894            1.07
loop.pm_deg                ≥ 55             fast  59.5             67.5             62.5
loop.pm_deg                ≥ 55             lp    62.6             74.7             69.8
loop.dc_gain_db            ≥ 66             fast  88.4             71.1             73.2
loop.dc_gain_db            ≥ 66             lp    84.1             72               70.1
gmloop.pm_deg              ≥ 55             fast  75               78.5             81.7
gmloop.pm_deg              ≥ 55             lp    75.8             78.8             79.1
step.settle_us             ≤ 2              fast  0.89             0.791            0.629
step.settle_us             ≤ 10             lp    1.63             2.84             1.57
step.settle_fall_us        ≤ 2              fast  0.811            1.32             1.59
step.settle_fall_us        ≤ 10             lp    2.16             3.4              2.57
startup.gmloop_err_mv      ≤ 10             fast  0.535            0.655            1.15
startup.gmloop_err_mv      ≤ 10             lp    1.16             1.26             1.81
startup.out_err_mv         ≤ 10             fast  0.00961          0.0867           0.125
startup.out_err_mv         ≤ 10             lp    0.538            1.23             1.21
modeswitch.to_fast_us      ≤ 2, stretch     both  1.07             1.29             1.24
modeswitch.to_lp_us        ≤ 10, stretch    both  1.6              2.09             2.22
=========================  ===============  ====  ===============  ===============  ===============

The least phase margin, 59.5 degrees in the fast mode at ss_cold_lowrc, is 0.5 degree under the
design target of 60 degrees that the locked corners meet (60.9 degrees at ff_cold).

The slowest change into the low-power mode, 2.22 us at ff_hot_1v62, stays inside the 3.55 us
(71 clocks) that bucor_ctrl waits before it raises ready, and the slowest into the fast mode,
1.29 us at ff_hot_highrc, inside its 2.20 us (44 clocks).
