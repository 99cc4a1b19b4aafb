Design review
=============

The plan was reviewed before any design work against the specification and the
locked rows, by working concrete cases through it by hand. A second reading of
the plan added the mode controller case, and the review of the first circuit
added cases 11 to 15. The review of the trim plan added cases 16 to 20, and
cases 21 to 24 are repairs found in the review of the drawn core. Cases 25 to 29
are findings 15 to 19 of the review of the power-down, local-loop and drawing
plan, and the margins that plan sets before the rest of the buffer is drawn
follow the table. The table
keeps each failing case, its severity, what was done about it and the run that
covers it. Figures in the last column of cases
1 to 10 come from the ``signoff run signoff/bucor.toml`` of 2026-12-25 on commit
520d6a5, schematic netlists. Cases 11 to 15 name their own runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - Phase margin under 55 degrees at ff_cold in fast mode with plain Miller
       compensation, a right-half-plane zero near four times the GBW and 0.6 pF
       of inn divider on top of the 2 pF load.
     - high
     - Cc is split into two 0.7 pF MIMs returned into the cascode sources of
       the folded cascode's output branch (dp and ns1). The output devices
       give well over 350 uS in fast mode.
     - loop: pm_fast 65.9 degrees worst (ff_cold), pm_lp 69.4 degrees.
   * - 2
     - GBW under 3 MHz at ss_hot, where kT/q, high MIM and the poly strips'
       capacitance on the floating gate all cost gm/Cc.
     - high
     - C = 1.5 pF, tail 12 uA and 2.4 uA, Cc 1.4 pF in all.
     - loop: gbw_fast 3.19 MHz and gbw_lp 0.73 MHz at ss_hot. The margin is
       6 %.
   * - 3
     - Follower mismatch of 40 um2 devices gives 3-sigma near 28 mV at the
       input.
     - high
     - Followers of 400 um2, pair devices of 50 um2. The simulation showed that
       ``mult`` must stand beside every ``m`` for the kit to scale mismatch.
     - offset: 3-sigma 16.5 mV worst over common mode, both modes, tt.
   * - 4
     - Resistor-ratio mismatch of the dividers leaves a tail with the 64 us
       divider time constant after a step, which a step without mismatch
       cannot see.
     - high
     - No strip size removes it. The step is judged against the operating
       point at the final input, and own rows run it with 30 samples and
       300 us records. They stay pending until the divider trim exists.
     - settle_mc_fast and settle_mc_lp: 105 us and 103 us worst, pending.
   * - 5
     - The mode change was never simulated, and a ready raised one count early
       would still pass a controller bench with 50 % margin.
     - high
     - modeswitch toggles fast both ways at three input levels at every corner
       (own stretch rows). bucor_ctrl takes its counts from the worst of them
       with 50 % margin, and the logic bench checks every output cycle by
       cycle against a reference model, with ready_early planted.
     - modeswitch: 0.78 us to fast mode and 1.82 us to low power, worst at
       ss_hot.
   * - 6
     - The followers clip on the rising step at ss_cold.
     - medium
     - Confirmed, and worse than reviewed: the input step also kicked vfb up
       through the dividers, so both followers clipped. A 3 pF load on vfb,
       vref at 0.42 VDD and followers of 200/2 keep the n-side follower in
       its range.
     - step: settle_fast 1.40 us and settle_lp 2.81 us at ss_cold, falling
       steps as own rows, and the crossings of the specification's ranges.
   * - 7
     - A DC sweep with swapped OTA inputs may still find the balanced point.
     - medium
     - The planted fault is to aim at startup_gmloop. The fault is not built
       yet and is listed in signoff/pending.
     - startup: gmloop_err 1.7 mV worst without the fault.
   * - 8
     - Offset samples as transients would break the CPU budget, and the poly
       resistor can give a false operating point.
     - medium
     - Offset from the operating point with a rail check on every node.
       False points of 10 kV and more were seen in mismatch samples. Nodesets
       on every divider node removed them.
     - offset: 300 samples per run in about a minute on 8 cores, none voided.
   * - 9
     - Stretch noise over 150 nV/rtHz at ff_hot.
     - low
     - C = 1.5 pF. The transistor noise behind the attenuation was
       underestimated, so the row still misses. It is a stretch row.
     - noise: 218 nV/rtHz at ff_hot, 182 nV/rtHz at tt, with the resistor
       bodies' thermal noise added.
   * - 10
     - The meaning of ready in low-power mode is undefined. If ready rises
       only in fast mode, the ADC cannot tell when the low-power output is
       valid. If it stays high through a burst request, the ADC starts its
       burst for the two or three clocks of synchroniser delay at low-power
       bandwidth.
     - high
     - ready means settled in the mode that fast shows. It rises after either
       count, after reset too, and falls no later than fast changes. Burst
       samples need fast and ready both high. bucor_ctrl drops ready a clock
       ahead of fast and raises it after the count of the new mode, after
       reset too.
     - logic: 0 failures and 0 unknown outputs, and ready_early caught by the
       faults check; burst: 1.02 mV worst while ready is high, at ff_hot (CI
       run on commit b22bfe9).
   * - 11
     - The offset row was measured at tt alone and at fixed common-mode
       voltages, so the ends of the range moved with the supply and four
       corners were never sampled.
     - medium
     - The row runs at every corner at five levels given as a share of the
       span, level 0 at 0.1 V and level 1 at VDD - 0.1 V. The offset bench
       takes the parameter level.
     - offset: 3-sigma worst 18.5 mV at ff_cold, 1,500 runs, extracted core (CI run on commit d5c2b0f).
   * - 12
     - False operating points remained: ss_cold, fast mode, level 1, mismatch
       sample 14 converged with the inn divider at -26.9 kV with every nodeset
       in place, and nodesets on the strip junctions do not survive extraction.
     - high
     - Every configuration takes its operating points from a transient op from
       power-on with 2 us steps, for 2 ms (signoff/bucor.toml for 1 ms since
       commit b22bfe9). No bench holds a nodeset. The offset post still fails
       any run with a node outside the rails. Nine attempts are recorded in
       the failure notes.
     - offset: none of 1,500 runs voided, and none of the 60 step samples, extracted core (CI runs on commits d5c2b0f and b22bfe9).
   * - 13
     - The drawn floating gates add wiring capacitance to fg, which lowers the
       input attenuation and the GBW. gbw_fast at ss_hot had 6 % of margin.
     - high
     - Cc went from 2 x 0.7 pF to 2 x 0.65 pF. The drawn dividers were then
       found to differ in their wiring capacitances, which left a tail after a
       step, and the wiring of the two floating gates was matched net by net.
     - loop: gbw_fast 3.29 MHz at ss_hot, pm_fast 62.6 degrees at ff_cold; step: settle_fast 1.41 us and settle_lp 3.01 us at ss_cold, extracted core (CI run on commit d5c2b0f).
   * - 14
     - The step under mismatch had no attempt at its cause.
     - high
     - Three attempts on the divider strips (wider strips, R divided by four,
       both), each with 30 samples. None meets, so both rows carry
       ``out_of_reach`` with the records and stay pending until the divider
       trim exists.
     - settle_mc_fast and settle_mc_lp, 127 us (23 of 30 outside) and 125 us (20 of 30 outside), extracted core (CI run on commit d5c2b0f).
   * - 15
     - The local loops of Cc into the cascode sources and of the floating
       class-AB control are broken by neither Tian probe, and they weaken as
       the bias falls.
     - medium
     - The local bench injects a small AC current into out, dp, ns1, pg and ng
       at three input levels and reads the damping ratio of every pole pair,
       at 0.95 uA, the low end of the stated ibias range. The loops are stable
       at every corner but underdamped. The rows with 0.4 stay pending after
       three recorded attempts, and rows with 0.1 guard the stability.
     - local: least damping 0.220 in fast mode (ss_cold) and 0.159 in low power (ff_cold), extracted core (CI run on commit d5c2b0f).
   * - 16
     - A ratio trim alone leaves the step tail, because the MIM mismatch makes
       the capacitive ratios differ about as much as the resistive ones, and no
       DC reading finds a capacitor code.
     - high
     - A capacitor trim moves a unit bank behind a 17 fF MIM between the inp
       and vfb sides of the inp floating gate by its bottom plates, in 0.5 fF
       steps over about ±8 fF, and its code comes from the output 10 us after
       a 0.1 V to 1.5 V step against its value 400 us later.
     - settle_mc_fast 1.95 us (ss_cold, sample 12) and settle_mc_lp 3.33 us (ss_cold, sample 22), 150 runs each with the codes held, extracted core (CI run on commit 23c7eca).
   * - 17
     - One offset word cannot serve both modes: the systematic offset and the
       weight of a correction behind the dividers move with the inversion
       level of the pair.
     - high
     - One offset word for each mode, selected by fast inside bucor_pair, both
       found in the same test, each in its own mode.
     - offset_trimmed in both modes at every corner: 0.96 mV worst (ss_cold, fast, sample 6), 300 runs, extracted core (CI run on commit 23c7eca).
   * - 18
     - A correction that is a current against gm1 grows with UT, so a code
       found at 27 C drifts by about a quarter at 100 C.
     - high
     - The correction is a current set by ibias through a res_xhigh_po strip
       between each follower and its pair gate, a voltage that keeps its value
       at the input. Codes found at 27 C were held at 0 C and 100 C on the
       schematic before the layout was drawn (failure notes, offset correction
       held over temperature and supply).
     - offset_trimmed: 0.96 mV at ss_cold, 0.65 mV at ss_hot, 0.50 mV at ff_cold and 0.53 mV at ff_hot, worst of both modes, extracted core (CI run on commit 23c7eca).
   * - 19
     - A trim search of its own in each of the 300 offset runs, by operating
       points, would double the CPU time past what a 2-core machine allows.
     - high
     - One run of each corner, mode and sample measures the untrimmed levels,
       finds the codes at 27 C and 1.8 V from measured errors with no
       bisection, and measures the trimmed levels and the step, all in dwells
       of two transients. The step bench keeps only the nominal rows.
     - The clean-clone CI run of commit fa61379: 1,564 s on 8 cores and 10,139 core-seconds, the offset bench 4,001 of them (commit 23c7eca: 1,738 s and 11,469).
   * - 20
     - Quantisation sized from the offset alone lets the ratio code leave half
       of the step band on a 1.4 V step.
     - medium
     - Ratio step 0.49 mV/V (0.033 % in the divider ratio), offset step
       0.42 mV, and a written budget of 1.81 mV in the README.
     - trim_ratio_steps 0.084, trim_cap_steps 0.059 and trim_offset_steps 0.065 at tt against 0.5, and offset_trimmed, extracted core (CI run on commit 23c7eca).
   * - 21
     - ``make bench BENCH=track CORNER=tt`` on a fresh clone stopped because
       the drawn cells' GDS and the controller's build were not there.
     - medium
     - The bench target builds the layout and the controller first.
     - ``make setup && make bench BENCH=track CORNER=tt`` on a fresh clone of commit 099de0a with an empty HOME: 38 s, main_tt met; ``bash .ci/run`` on a clean clone of commit 23c7eca: exit 0.
   * - 22
     - The README called the model's THD a lower bound because the model
       leaves out the dividers' voltage coefficients, with no transistor run
       behind the claim.
     - low
     - ``make thd`` runs the specification's tone through the transistor
       buffer with the model's spectrum method. The transistor run is about
       15 dB cleaner than the model, so the README now calls the model's
       figure pessimistic, not a lower bound.
     - ``make thd`` of 2026-12-25 on commit 099de0a, extracted core: THD -116.0 dB fast and -112.7 dB low power, against the model's -98.4 dB (CI run on commit 23c7eca).
   * - 23
     - The local loops of Cc and the class-AB control are underdamped.
     - medium
     - The cascode gates are held by 0.5 pF MIMs, the NMOS cascodes run in weak
       inversion over a degenerated mirror, Cc is split 0.85 pF and 0.30 pF,
       and the top sources and the output PMOS are longer (failure notes,
       local loops, attempts 4 to 14).
     - local_damping_fast 0.460 and local_damping_lp 0.447 at least (ff_hot),
       clean-clone CI run of commit 1b29198, extracted core.
   * - 24
     - The review table had no rows for the trim plan or these repairs.
     - low
     - Rows 16 to 23.
     - This table.
   * - 25
     - A buffer that shares the ADC input wakes far off after power-down,
       because each divider settles to its own input and the capacitive and
       resistive ratios differ (finding 15).
     - high
     - In power-down the inn arm's input end is switched to inp by a
       transmission gate, with a matching always-on gate in the inp arm. This
       belongs to the power-down, which is not built yet.
     - wake_fast and wake_lp with out held at the far level, and pd_out_leak:
       not built yet.
   * - 26
     - A trimmed part wakes without its offset correction, because the trim's
       current line takes 7 us to 12 us to recover (finding 16).
     - high
     - A start-up sink or a smaller gate load on the trim line, and wake rows at
       codes 12, 64 and 115. This belongs to the power-down, which is not built
       yet.
     - wake_fast and wake_lp at three codes: not built yet.
   * - 27
     - ready rises while the buffer is held in power-down by a late or missing
       bias (finding 17).
     - high
     - The controller holds ready low while the synchronised bias_ok is low
       and restarts the wake count when it rises. This belongs to the
       power-down, which is not built yet.
     - The logic bench's sequences with bias_ok and the controller's wake deck:
       not built yet.
   * - 28
     - Standing currents were missing from the budgets, and the low-power
       current would not have met 22.5 uA with a bias-good detector
       (finding 18).
     - medium
     - The supply bench meters each leaf, and the README gives the table by
       block with the cuts still open and the rows each risks. The output
       stage runs 8:1 between the modes. The vref divider's power-down line
       belongs to the power-down, which is not built yet.
     - idd_lp 21.7 uA and idd_fast 87.7 uA at tt, with bucor_out at 3.2 uA in
       low power, clean-clone CI run of commit 1b29198, extracted core.
       pd_idd: not built yet.
   * - 29
     - The new benches would break the CPU budget (finding 19).
     - high
     - The loop, gmloop and start-up benches run one buffer at a time, the
       start-up bench in steps of up to 0.5 us, and the three-buffer benches
       factor with KLU. The faults run on those benches.
     - The clean-clone CI runs of commit 96f35ce (1,301 s on 8 cores and 9,141
       core-seconds), commit 1b29198 (1,304 s and 8,999 core-seconds),
       commit d370538 (1,427 s and 10,159 core-seconds) and commit e624c43
       (1,480 s and 10,457 core-seconds), the last three on the same netlists,
       against 1,738 s and 11,469 core-seconds for the run of commit 23c7eca.
       The run of e624c43 is under 12,000 core-seconds but leaves 14.8 % of
       room, short of the 15 % for a slower machine; the growth from the run
       of 1b29198 is in benches whose decks did not change, and its cause has
       not been traced.

Margins before the rest is drawn
--------------------------------

bucor_fc, bucor_out and bucor_bias are still schematics with estimated wire
loads, and their drawn wiring will take some of each margin. The targets below
are design targets, not rows. The figures are the worst corner of the
clean-clone CI run of commit 1b29198, on the same netlists as the locked rows
(extracted core with bucor_fc, bucor_out and bucor_bias as schematics), against
the CI run of commit 4ae3815. The runs of commits 96f35ce, d370538 and e624c43
gave the same figures for these rows.

=============================  ==========================  ==============================  ===================  ========
Figure                         Before (4ae3815)            Now (1b29198)                   Target               Status
=============================  ==========================  ==============================  ===================  ========
gbw_fast, gbw_lp               3.05 MHz, 0.766 MHz         3.43 MHz, 0.873 MHz (ss_hot)    3.3 MHz, 0.66 MHz    met
pm_fast, pm_lp                 57.9, 64.3 deg              60.9, 66.2 deg (ff_cold)        60 deg               met
gain_fast, gain_lp             70.2, 69.2 dB               73.2, 71.9 dB (ff_hot)          69 dB                met
idd_fast, idd_lp (tt)          85.2 uA, 24.0 uA            87.7 uA, 21.7 uA                100 uA, 22.3 uA      met
settle_mc_fast                 1.95 us                     1.73 us (ss_cold)               1.8 us               met
untrimmed offset, 3-sigma      18.7 mV, sigma 6.1 mV       18.6 mV (ff_cold, level 1,      16 mV                missed
                                                           low power, mean 1.60 mV,
                                                           sigma 5.68 mV)
local damping                  0.225 fast, 0.163 lp        0.460 fast, 0.447 lp (ff_hot)   0.4                  met
noise at 100 kHz, stretch      219 nV/rtHz                 204 nV/rtHz (ff_hot)            150 nV/rtHz          missed
input resistance, ff_hot       21 MOhm                     34.1 MOhm (ff_hot), 34.0 MOhm   30 MOhm              met
                                                           or more at every corner
=============================  ==========================  ==============================  ===================  ========

The input resistance is from ``make datasheet`` of 2026-12-26 on commit 577e5b4,
whose cells are those of commit 96f35ce. The untrimmed offset has three recorded
attempts and the noise one, both in the failure notes with their figures.
