Crossings
=========

The locked corners move the passives with the transistors. The specification's
ranges also allow the crossings below, which we run once outside CI with
``make crossings`` (configuration sweeps/crossings.toml, schematic netlists):

- ss_cold_lowrc: ss transistors, 1.62 V, 0 C, low res_xhigh_po and low MIM.
- ff_hot_highrc: ff transistors, 1.98 V, 100 C, high res_xhigh_po and high MIM.
- ff_hot_1v62: ff transistors and low passives at 100 C, at the low supply of 1.62 V.

sweeps/crossings.toml now simulates bucor_lshift, bucor_pair and bucor_fbota from their
extracted layouts and takes its operating points from the transient op, as signoff/bucor.toml
does. ``make crossings`` has not been run on the extracted core yet, so the table below is still
the schematic run, before Cc became 2 x 0.65 pF.

The first run of the crossings found the low-power step at ss_cold_lowrc at
20.5 us against 10 us (see Design failures, fast step at ss_cold). The
followers were reshaped, and every figure below now meets its row. The table
is from the ``make crossings`` run of 2026-12-25 on the cells of the README's results
table, each figure the worst over the bench's levels.

=========================  ===============  ====  ===============  ===============  ===============
Figure                     Limit            Mode  ss_cold_lowrc    ff_hot_highrc    ff_hot_1v62
=========================  ===============  ====  ===============  ===============  ===============
track.err_mv               ≤ 10             fast  0.567            1.21             0.861
track.err_mv               ≤ 10             lp    2.8              5.02             3.58
gmsweep.gm_var_pct         ≤ 3              fast  0.00526          0.00755          0.0255
gmsweep.gm_var_pct         ≤ 3              lp    0.0207           0.0215           0.0541
loop.gbw_mhz               ≥ 3              fast  4.91             3.28             3.94
loop.gbw_mhz               ≥ 0.6            lp    1.09             0.768            0.908
loop.pm_deg                ≥ 55             fast  65.5             71.4             66.3
loop.pm_deg                ≥ 55             lp    69.4             74.5             70.3
loop.dc_gain_db            ≥ 66             fast  90.8             70.1             69.5
loop.dc_gain_db            ≥ 66             lp    82.9             69.1             68.6
gmloop.pm_deg              ≥ 55             fast  72.8             76.6             80.3
gmloop.pm_deg              ≥ 55             lp    72.7             76.1             80.1
step.settle_us             ≤ 2              fast  0.851            0.94             0.632
step.settle_us             ≤ 10             lp    1.51             2.68             1.49
step.settle_fall_us        ≤ 2              fast  0.824            1.51             1.35
step.settle_fall_us        ≤ 10             lp    1.82             3.15             3.65
startup.gmloop_err_mv      ≤ 10             fast  0.528            0.659            1.26
startup.gmloop_err_mv      ≤ 10             lp    1.15             1.28             2.46
startup.out_err_mv         ≤ 10             fast  0.0421           0.471            0.246
startup.out_err_mv         ≤ 10             lp    0.416            0.94             0.779
modeswitch.to_fast_us      ≤ 2, stretch     both  0.645            0.719            0.759
modeswitch.to_lp_us        ≤ 10, stretch    both  1.38             1.64             2.04
=========================  ===============  ====  ===============  ===============  ===============
