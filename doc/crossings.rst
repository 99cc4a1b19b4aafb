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
The table is from the ``make crossings`` run of 2026-12-25 on the extracted core with Cc of
2 x 0.65 pF (commit 6dbb83d), each figure the worst over the bench's levels. Every figure meets
its row.

=========================  ===============  ====  ===============  ===============  ===============
Figure                     Limit            Mode  ss_cold_lowrc    ff_hot_highrc    ff_hot_1v62
=========================  ===============  ====  ===============  ===============  ===============
track.err_mv               ≤ 10             fast  0.553            1.17             0.852
track.err_mv               ≤ 10             lp    2.7              4.8              3.47
gmsweep.gm_var_pct         ≤ 3              fast  0.00595          0.00865          0.0257
gmsweep.gm_var_pct         ≤ 3              lp    0.0202           0.021            0.056
loop.gbw_mhz               ≥ 3              fast  5                3.39             4.02
loop.gbw_mhz               ≥ 0.6            lp    1.12             0.795            0.93
loop.pm_deg                ≥ 55             fast  62.3             68.6             63.1
loop.pm_deg                ≥ 55             lp    66.5             71.9             67.4
loop.dc_gain_db            ≥ 66             fast  90.8             70.1             69.5
loop.dc_gain_db            ≥ 66             lp    82.9             69.1             68.6
gmloop.pm_deg              ≥ 55             fast  72.2             75.9             80.4
gmloop.pm_deg              ≥ 55             lp    72               75.2             79.9
step.settle_us             ≤ 2              fast  0.954            0.759            0.591
step.settle_us             ≤ 10             lp    1.62             2.77             1.54
step.settle_fall_us        ≤ 2              fast  0.868            1.52             1.73
step.settle_fall_us        ≤ 10             lp    2.18             3.53             4.01
startup.gmloop_err_mv      ≤ 10             fast  0.529            0.663            1.31
startup.gmloop_err_mv      ≤ 10             lp    1.15             1.29             2.58
startup.out_err_mv         ≤ 10             fast  0.042            0.576            0.246
startup.out_err_mv         ≤ 10             lp    0.416            1.05             0.779
modeswitch.to_fast_us      ≤ 2, stretch     both  0.639            0.707            0.754
modeswitch.to_lp_us        ≤ 10, stretch    both  1.4              1.63             2.36
=========================  ===============  ====  ===============  ===============  ===============

The slowest change into the low-power mode, 2.36 us at ff_hot_1v62, stays inside the 2.75 us
(55 clocks) that bucor_ctrl waits before it raises ready.
