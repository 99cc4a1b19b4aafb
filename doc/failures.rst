Design failures
===============

Each note gives what failed, where it was seen, its cause and its fix. Figures
come from ``signoff sim signoff/bucor.toml BENCH --corner ...`` runs on the
schematic netlists unless a note says otherwise.

Bias currents 30 % high
-----------------------

The first operating point at tt drew 155 uA in fast mode. Mirrors of different
widths (W = 2 against W = 24) disagreed by 30 % through the narrow-width
effect, and the folded-cascode branches kept only 0.8 uA of their 6 uA, which
left the class-AB control starved and the output stage at 91 uA.

Fix: every mirror is built of identical unit devices with ``m``, and the fc
mirror is sized to stay saturated. The supply current fell to 75 uA.

Follower current sources in triode
----------------------------------

With 40/10 followers at 4 uA the followers needed 0.675 V of Vsg at tt and left
their current sources 0.28 V, under 0.3 V of saturation margin. Fix: 100/4
followers (the same 400 um2) at a lower density and 4/2 source units. Vsg fell
to 0.505 V at tt and 0.63 V at ss_cold. They later became 200/2 (below).

Open-loop gain of 45 dB at ff_hot
---------------------------------

loop at ff_hot gave 45.3 dB to 58.7 dB against 66 dB. The lvt output PMOS at
L = 0.5 um needed only 0.23 V of Vsg at ff_hot, so pg sat 0.23 V below VDD
and the output-branch cascode of the folded cascode went into triode (0.06 V
across it). Fix: the output PMOS and its replica in the class-AB stack use
L = 1 um with narrower fingers, which keeps Vsg at 0.39 V at ff_hot. The worst
DC gain became 69.5 dB.

Low-power step with a 49 us tail
--------------------------------

step at tt, low-power mode, settled in 49 us against 10 us. After the fast
part of the edge the output overshot by 2.9 mV and crept back with the 64 us
divider time constant. The gm-loop OTA had only 0.8 uA to move vfb, so both
followers stayed clipped for 3 us with the floating gates 0.2 V apart, and the
divider resistors integrated that difference into a charge error. Fix: the OTA
keeps most of its current in low-power mode. The step settled in 2.05 us.

Low-power supply current near its limit
---------------------------------------

With the OTA at full current in both modes, supply gave 23.9 uA in low-power
mode against 25 uA. Fix: the output quiescent ratio went from 10 to 7 and the
OTA takes 0.6 of its fast current in low power. The figure became 19.3 uA. The
final cells draw 21.2 uA with the 1 uA reference counted.

False operating points in mismatch samples
------------------------------------------

offset and step under mismatch lost 19 of 300 and 10 of 30 runs. ngspice either
stopped with ``out of range for ^`` or converged with a floating gate or a
resistor body at 10 kV to 27 kV. The kit's res_xhigh_po body resistance falls
and turns negative above about 9 kV across a strip, so the solver can settle
there. Attempts:

1. Nodesets on the floating gates and vfb: 12 of 300 offset runs still lost.
2. The same with ``noopiter``, so that the operating point starts with gmin
   stepping: 1 of 300 lost, with a strip at 27 kV.
3. The operating point from a 2 ms transient (``optran`` with its default
   steps): still 1 of 300 lost, the step bench lost its references after
   ``reset``, and the whole run took 18 minutes instead of 2.
4. Nodesets on every divider node, the strip junctions included, at the values
   that the replica loop gives, and Newton first: no run of offset (300) or
   step (60) lost at tt.

The offset row then moved to every corner at five levels, 1,500 runs, and the
drawn dividers rename or remove the strip junctions that attempt 4 names. Runs
of ``signoff sim signoff/bucor.toml offset`` at the five corners:

5. Attempt 4 as it was: 4 of 1,500 lost (ss_cold, level 1). Sample 14 in fast
   mode had the inn divider at -26.9 kV after gmin stepping.
6. Source stepping alone from zero (``noopiter gminsteps=0``), no nodesets: 12
   of 1,500 lost, 10 with ``out of range for ^`` during a step and 2 on the
   27 kV branch.
7. Fixed source stepping in 200 and in 500 steps, on those cases: 3 to 5 of 17
   did not converge, and ngspice then fell back without an error to a 10 us
   transient, whose end state missed the operating point by up to 0.6 V.
8. The transient op from power-on alone (``optran 0 0 0 10u 2m 0``), gear
   integration: 13 of 1,500 lost, all at ff_hot, on the 27 kV branch or with
   ``timestep too small``. With the supplies ramped by optran, every end
   state was about 10 mV away from the operating point.
9. The same with steps of 2 us (``optran 0 0 0 2u 2m 0``): no run lost. On the
   17 cases that attempts 5 to 8 lost, it gave the offset that Newton gives
   wherever Newton found the physical point, to 1 nV, and a 1 ms record moved
   none by more than 20 nV.

Fix: every simulation of the project takes its operating point from attempt 9
(``[spice] init`` of each configuration). No nodeset is left in any bench, so
the method is the same on the extracted cells. A transient op starts every
source from its value at t = 0, so the step bench starts its PWL at the level
of each reference point. The offset post still fails any run with a node more
than 10 mV outside the rails.

The 2 ms record made an offset run take 12 s of one core instead of under 3 s,
and the whole CI run 85 minutes. The record was then cut to 1 ms, 15 divider
time constants. On eight offset runs of the CI run of commit 9be60e1, sample 14
of attempt 5 among them, it moved no offset by more than 10 nV. With eight runs side by side each took
7 to 11 s, where the CI run averaged 12 s. A 0.5 ms record moved sample 14 by
2 uV and a 0.2 ms record by 44 uV, so the transient op ends on its last time
point with no Newton step after it. In the CI run of commit b22bfe9, with the
1 ms record, no run was lost, no offset of the 1,500 runs moved by more than
0.1 uV against the run of 9be60e1, and the CI run took 4,125 s instead of
5,083 s.

Offset sigma of 13 mV
---------------------

offset gave a sigma of 12.3 mV to 13.8 mV at tt, three times the budget. The
kit scales mismatch by ``mult``, and an instance with only ``m`` drew the
mismatch of a single finger. The top sources of the folded cascode, 24 fingers
of 4/2, had the spread of one 8 um2 device. Fix: ``mult`` beside every ``m``.
The sigma became 4.1 mV to 5.3 mV, 3-sigma 17.7 mV against 20 mV, and 16.5 mV
with the final cells.

gm-loop error at the ends of the input range
--------------------------------------------

startup gave 7 mV of vcs - vcs_ref at tt and 14.1 mV at ss_cold in fast mode
against 10 mV. Attempts:

1. Mirrors of L = 6 um: 4.4 mV at tt, 14.1 mV at ss_cold once the OTA current
   had been doubled for the step.
2. Mirrors of 2/12: the mirrors went into strong inversion and lost their
   saturation at vfb = 0.2 V. The gm loop fell to 11.8 dB at ss_cold and the
   error to 125 mV at ss_hot.
3. Mirrors of 24/8 and 16/8, near weak inversion: 9.1 mV worst, at ff_hot in
   low-power mode.
4. Low-voltage cascodes on all three mirrors, so that every mirror drain sits
   at one voltage, and ratio 4 into vfb from a 3 uA tail. With the mirrors
   cascoded, the rest of the error is the DC current that the OTA feeds into
   the two dividers (+37 nA to -52 nA over the input range) over the OTA's
   Gm, so the ratio went up rather than the current. 1.7 mV worst (ff_hot,
   low-power mode), gm-loop phase margin 72.5 degrees worst.

Fast step at ss_cold
--------------------

step gave 2.10 us at ss_cold in fast mode against 2 us, and 25.6 us in
low-power mode. At 1.62 V the followers had 0.16 V of room above their
common mode. The input step kicked vfb up by 0.48 V through the dividers, so
both followers clipped, the pair saw 16 mV to 50 mV instead of the whole step,
and the slew ran at a sixth of its rate. The longer slew then left a charge
error on the floating gates through the poly strips' own RC (about 0.6 us) and
through the divider resistors. Attempts:

1. 1.5 pF from vfb to vss: 2.10 us and 18.4 us.
2. 3 pF from vfb to vss: 2.09 us and 11.7 us.
3. 3 pF with vref lowered from 0.45 VDD to 0.40 VDD: 1.81 us and 2.86 us, but the
   gm-loop error rose to 9.9 mV at ff_hot in low-power mode. We kept
   vref = 0.42 VDD: 1.95 us and 2.95 us.
4. The same, with the crossing ss_cold and low passives added: 20.5 us in
   low-power mode. The followers became 200/2 instead of 100/4 (the same area
   and mismatch), which lowers their Vsg by about 60 mV. With the cascoded
   OTA (above) the figures are 1.40 us and 2.81 us at ss_cold and 1.81 us at
   the crossing.

Step under mismatch
-------------------

The rows settle_mc_fast and settle_mc_lp hold the rising step from 0.1 V to
1.5 V to 2 us (fast mode) and 10 us (low-power mode) in each of 30 mismatch
samples at tt. Without mismatch the step settled in 0.72 us and 2.13 us on the
schematic with bucor_fbota extracted. Under mismatch the worst samples took
110 us and 109 us, and 24 and 22 of the 30 were outside.

The two compensated dividers of bucor_lshift differ in their resistor ratios.
The capacitor ratio sets the first response to a step, and the resistor ratio
takes over with the divider time constant (2R/3)(3C + Cfg), about 64 us. Each
sample therefore creeps towards its operating point by the ratio difference
times 1.5 times the step. The kit's res_xhigh_po mismatch of 4.64 %·um over the
square root of the strip area predicts 3.6 mV of sigma for 0.35 um strips and
the 1.4 V step, against a band of 1.4 mV. The runs showed 3.4 mV of sigma 3 us
after the step, decaying with about 60 us.

We changed only the divider strips, on scratch copies of the schematic, and
ran each copy as ``signoff sim ... step --corner tt --samples 30`` in both
modes. The seeds are fixed, so every run sees the same draws.

========================  ===========  ===========  ============  ============  ==========
Divider strips            Nominal      Nominal      Worst fast,   Worst lp,     Tail sigma
                          fast, us     lp, us       outside 2 us  outside 10    at 3 us
========================  ===========  ===========  ============  ============  ==========
w 0.35 um, 10 Mohm        0.72         2.13         110.3, 24     108.9, 22     3.4 mV
w 0.69 um, 10 Mohm        3.59         8.09         65.1, 26      82.9, 20      1.7 mV
w 0.69 um, R/4            0.65         4.79         25.9, 21      27.8, 13      2.8 mV
w 1.41 um, R/4            2.11         26.2         20.0, 30      31.3, 30      1.4 mV
========================  ===========  ===========  ============  ============  ==========

1. Wider strips at the same resistance (w = 0.69 um, l = 3170.06 um, 4.6 times
   the area) halve the tail as expected. Each strip then carries 0.21 pF, and
   the nominal step misses 2 us rising (3.6 us) and falling (4.6 us). The
   falling step in the low-power mode takes 35 us.
2. R and 2R divided by four at about the same strip area (w = 0.69 um,
   l = 792.56 um) shorten the tail to about 16 us. The amplitude stays, so the
   rows still fail. The input resistance falls to 15 Mohm, the divider noise
   doubles, and the low-power step slows to 4.8 us rising and 7.6 us falling.
3. Both together (w = 1.41 um, l = 1692.56 um, 5 times the area) give the
   smallest tail, but the nominal step misses in both modes, so every sample
   fails.

Settling within 2 us needs the tail below 1.4 mV in every sample, which means
about 0.45 mV of sigma. At the same resistance that takes about 57 times the
present strip area (0.33 mm2) and about 2.4 pF of strip capacitance on each
floating gate. A shorter divider time constant cannot reach 2 us either,
because it would need R below 0.3 Mohm. The divider trim of later work sets each
divider's resistor ratio against its capacitor ratio, so it removes the tail at
its source. Until it exists both rows stay unmet with these figures (they carry
``out_of_reach`` with the three records), and the strips stay at w = 0.35 um.
The ratio and capacitor trims now meet both rows in every sample at every
corner with the codes of the search held (1.95 us and 3.33 us worst, CI run of
commit 23c7eca), so the rows carry neither ``out_of_reach`` nor a pending entry.

Headroom at ss_cold
-------------------

The operating points at ss_cold (1.62 V, 0 C, fast mode) with the input at
0 V, VDD/2 and VDD, from ``offset`` runs of the final cells, against the
estimates of the plan:

=============================  ==============  ===================  ==============
Node                           Plan            Simulated            Limit
=============================  ==============  ===================  ==============
vref, fg common mode           0.73 V          0.681 V (0.42 VDD)   set by the replica
vfb                            1.09 V to 0.28  1.021 V to 0.213 V   0.15 V from a rail
gp, gn                         1.33 V          1.238 V to 1.240 V   1.47 V
vcs                            0.68 V          0.510 V              tail saturated
OTA tail node                  1.43 V          1.122 V              1.62 V
NMOS class-AB stack            1.35 V          1.290 V              1.62 V
PMOS class-AB stack            1.35 V          1.399 V              1.62 V
=============================  ==============  ===================  ==============

vref is 0.42 VDD, not 0.45 VDD, and the followers need 0.557 V of Vsg, so
every node of the input stage sits lower than planned and the followers keep
0.23 V of room. The PMOS class-AB stack is 50 mV taller than planned because
the output PMOS and its replica use L = 1 um (above).

Noise above the stretch limit
-----------------------------

noise gave 182 nV/rtHz at tt and 218 nV/rtHz at ff_hot against 150 nV/rtHz
(stretch). The divider resistors add 54 nV/rtHz, as planned. The per-device
contributions at tt, referred to the input, are 76 nV/rtHz from each pair
device (flicker and thermal about equal), 56 nV/rtHz from each fc mirror
device, 51 nV/rtHz from each follower current source, 45 nV/rtHz from each
follower and 41 nV/rtHz from each fc top source. The follower sources would need a lower
gm, which costs the headroom that the step at ss_cold needs.

Attempt 1: the fc mirror became 8/1 devices over 16.6 kohm of res_high_po,
whose current noise is near 4kT/R rather than that of the device's gm, and the
fc top sources went from L = 2 um to 4 um, a quarter of the flicker noise
density for the same current. noise gave 175.7 nV/rtHz at tt and 211.6 nV/rtHz
at ff_hot (`signoff sim signoff/bucor.toml noise` on the netlists of commit
2184144, extracted core), against 185 and 219 before. With the mirror at 12/1.5
the CI run of commit 1b29198 gives 169.8 nV/rtHz at tt and 204.3 nV/rtHz at
ff_hot. By the breakdown above, the two pair
devices alone give about 107 nV/rtHz at tt, so 150 nV/rtHz also needs a larger
pair or more of its current.

Local loops underdamped
-----------------------

The local bench injects a small AC current into out, dp, ns1, pg and ng of the
unity-gain buffer at three input levels and reads the damping ratio of each
pole pair from the closed-loop impedance. At 0.95 uA of ibias every corner is
stable (no pole pair in the right half-plane), but the loop of Cc through the
cascode sources and the output stage is underdamped. On the schematic, the
least damping ratio was 0.22 to 0.32 near 45 MHz in fast mode and 0.15 to 0.16
near 15 MHz in low-power mode, against 0.4 (the own rows local_damping_fast and
local_damping_lp). A load step at out rang at the same frequencies. The cascode
source pole, gm of the cascode over the capacitance at dp with Cc, sits below
the local loop's crossover, gm_out Cc / (C_pg CL). Attempts, each on a scratch
copy of the schematic:

1. 0.3 pF from pg to vdd and from ng to vss: the least damping rose to 0.41
   (ff_hot, low power), but pm_fast at ff_cold and 1.2 uA fell to 54.6 degrees.
2. 0.5 pF in the same places: 0.55 or more at the corners run, pm_fast 49.7
   degrees.
3. 5 kohm of res_high_po in series with each Cc: 0.125 in both modes at tt,
   worse than without.

The fix had to raise the cascode source pole (cascode gm, the capacitance at dp
and ns1) rather than load pg and ng, because the main loop's phase margin had no
room for the latter. Further attempts, on scratch copies of bucor_fc, bucor_out
and bucor_bias with the extracted core, simulated with the local bench at 50
points a decade from 0.3 MHz to 1.5 GHz and the loop bench, both after a 0.3 ms
transient operating point (figures are the least damping at tt unless named):

4. lvt cascodes in weak inversion (PMOS 24/0.5, NMOS 12/0.5), top sources and
   NMOS mirror degenerated by 16.6 kohm of res_high_po, Cc 2 x 0.5 pF: 0.59 fast
   and 0.35 low power, but the top source and the cascode shared 0.41 V under
   pg at ff_hot and went into triode, so the DC gain fell to 44 dB.
5. The undegenerated top sources back, lvt PMOS cascode 48/1 and NMOS cascode
   24/1, mirror 4/2 over 16.6 kohm: 0.41 and 0.30, gain 66.3 dB at ff_hot.
6. The same with the low-power output stage biased 7.5:1 instead of 5:1
   (quiescent 2.6 uA instead of 4 uA): 0.37 low power at tt and 0.36 at
   ff_cold.
7. The standard-Vt PMOS cascode 12/1 back: gain 69.8 dB at ff_hot, but 0.29
   fast and 0.24 low power (ff_cold). The lvt cascode had only about 15 % more
   gm, so its lead came from elsewhere.
8. 0.5 pF MIMs from the cascode gates bpc to vdd and bnc to vss: 0.46 fast and
   0.37 low power (ff_cold) with the standard PMOS cascode and the gain kept.
   Each gate pair sat on a 1 uA diode and followed its sources through Cgs near
   the ring frequency, which took a large part of the cascodes' gm out of the
   loops. This is the main part of the fix. 1 pF added less than 0.01.
9. The low-power stacks at 8:1 (quiescent about 2 uA): 0.42 low power at ff_cold,
   but the low-power gain at ff_hot and VDD - 0.2 V fell to 67.4 dB, because the
   output PMOS then needed only 0.24 V of Vsg and squeezed the top source and
   the cascode under pg.
10. Cc split between the two sides, low-power damping and pm_fast at ff_cold:
    0.4 pF on dp and 0.6 pF on ns1 gave 0.38 and 59.7 degrees, 0.6 and 0.4 pF
    gave 0.41 and 61.0 degrees, 0.7 and 0.3 pF gave 0.41 and 62.6 degrees.
11. The output PMOS and its replica at L = 1.5 um: Vsg rises by 0.03 V to 0.05 V,
    the low-power gain at ff_hot came back to 73.8 dB and the damping rose to
    0.46 low power (ff_cold), with pm_fast 59.0 degrees at ff_cold.
12. The top sources at L = 4 um for their matching: 0.51 low power at ff_cold.
    The extra damping paid for 0.75 pF of Cc on dp with 0.35 pF on ns1, which
    brought pm_fast at ff_cold to 60.8 degrees and gbw_fast at ss_hot to
    3.53 MHz.
13. With Cc 0.75 pF on dp and 0.35 pF on ns1 and the mirror at 8/1, the scratch
    runs over every corner gave a least damping of 0.476 fast (ss_hot) and 0.451
    low power (ff_hot). But make offset-shares then gave bucor_fc 3.61 mV of the
    low-power offset sigma, against 3.01 mV before, because the mirror's resistor
    drops only 20 mV in low power and the 8 um2 devices set the current there.
14. The mirror at 12/1.5 (18 um2): pm_fast 58.7 degrees at ff_cold, damping 0.53
    low power (ff_cold). Cc 0.85 pF on dp and 0.30 pF on ns1 then gave pm_fast
    60.9 degrees, gbw_fast 3.43 MHz at ss_hot and damping 0.485 low power
    (ff_cold) and 0.463 fast (ss_hot).

Fix: attempts 8, 9, 11, 12 and 14 together with the NMOS cascode in weak
inversion (lvt 24/1) over the mirror of 12/1.5 degenerated by 16.6 kohm, with Cc
0.85 pF on dp and 0.30 pF on ns1. The README gives the CI figures.

Mode change slower with the damped local loops
----------------------------------------------

With the local loops damped and the mirror at 8/1, modeswitch at ss_hot gave
to_fast 1.36 us and to_lp 2.07 us, against 0.74 us and 1.78 us before. When fast changes, the pair's
tail and the folded cascode's top sources step by 5:1 at different speeds, and
out moved by 23 mV to 59 mV before the loop pulled it back. The top sources at
L = 4 um put twice the gate area on the cell's ib node, which alone cost 0.26 us
of to_fast at ss_hot (the same circuit with L = 2 um gave 1.11 us and 1.82 us).
With the mirror at 12/1.5 and Cc of 0.85 pF and 0.30 pF the clean-clone CI run of
commit 96f35ce (extracted core) gave 1.47 us and 2.34 us at ss_hot. Both stay within the stretch
rows (2 us and 10 us). The controller's counts were set again from these worst
figures with 50 % margin (44 and 71 clocks), and the burst record grew to hold
both counts.

Untrimmed offset above its 16 mV target
---------------------------------------

The offset rows (20 mV) were met, but the design target of 16 mV of 3-sigma at
every level, corner and mode was not: the CI run of commit 4ae3815 gave 18.7 mV
(ff_cold, level 0, fast, sigma 6.1 mV). ``make offset-shares`` (tt, mismatch in
one leaf at a time) put bucor_lshift first (3.5 mV to 3.9 mV of sigma in the
fast mode), bucor_fc second (2.9 mV) and bucor_pair third (2.0 mV). Attempts:

1. bucor_fc: top sources at L = 4 um and the NMOS mirror over 16.6 kohm. The
   fast-mode share of bucor_fc fell to 1.98 mV, but in low power, where the
   resistor drops only 20 mV, the 8/1 mirror devices raised it to 3.61 mV.
2. bucor_lshift: the follower current sources at four times the area. Its share
   fell to 2.25 mV to 3.03 mV in the fast mode on the same draws.
3. bucor_fc: the mirror at 12/1.5. Its low-power share fell to 2.73 mV
   (``make offset-shares`` on the netlists of commit 8fd45bd).

The clean-clone CI run of commit 96f35ce (extracted core, the same figures in the
run of commit 1b29198) gave sigma of 4.66 mV to 5.25 mV in the
fast mode and 4.78 mV to 5.68 mV in low power, but the mean of the samples grew
in low power to 1.0 mV to 1.6 mV at ff_cold, and the worst figure is 18.6 mV
(ff_cold, level 1, low power, mean 1.60 mV, sigma 5.68 mV) and 16.3 mV in the
fast mode (ff_cold, level 1). Without mismatch the low-power offset at ff_cold
and 1.88 V is 0.94 mV, against 0.64 mV before the local loops were damped
(transient operating points of the unity-gain buffer). Its source has not been
traced. The target stays missed with 18.6 mV as its best figure. The offset
trim removes both parts in every sample (row offset_trimmed).

GBW margin with the drawn floating gates
----------------------------------------

With bucor_lshift and bucor_fbota extracted, loop gave gbw_fast 3.09 MHz at
ss_hot against 3 MHz (3 % of margin), because the drawn floating gates carry
about 0.3 pF of wiring on top of the strips' own capacitance. Fix: Cc from
2 x 0.7 pF to 2 x 0.65 pF. The scratch run gave 3.30 MHz at ss_hot and pm_fast
62.8 degrees at ff_cold, and the whole extracted core 3.29 MHz and 62.6
degrees.

Step tail from the drawn dividers
---------------------------------

With the first drawing of bucor_lshift, step settled in 26 us to 38 us in fast
mode and 36 us to 51 us in low-power mode at every corner, against 0.79 us on
the schematic. The output crept by 2.1 mV with a 61 us time constant. The two
dividers had unequal wiring capacitances around their floating gates and strip
junctions, so their capacitive ratios differed while the resistors still set
equal DC ratios. A simulation of the extracted cell alone, both inputs driven
and vfb at minus half of them, gave 4.5e-4 of the input on fgp - fgn at 20 kHz
(3e-12 on the schematic). Dropping one extracted capacitor at a time pointed at
the floating-gate tracks, which shared the strip-junction channel unevenly,
and at couplings between the junctions of the two dividers. Fix: the two
floating-gate tracks run as a pair over one span between vss shields, every
junction track lies between vss shields, and the shorter track of one junction
is drawn out to the length of its partner. The difference fell to 4.0e-5, part
of it by cancellation of a remaining junction-to-vss excess, and the step
settled in 0.70 us and 2.29 us at tt, 1.41 us and 3.01 us at ss_cold.


Controller counts halved in the burst bench
-------------------------------------------

The first run of ``signoff sim signoff/bucor.toml burst --corner tt`` raised
ready after 27.5 clocks where the controller counts 55. The adc_bridge between the analog clock and the controller had its
thresholds at 0.3·VDD and 0.7·VDD, so every clock edge passed 0, X and 1, and
Icarus took the X to 1 step as a second rising edge. Fix: both thresholds of
the bridge sit at VDD/2, so an edge goes from 0 to 1 directly. The logic bench
is unaffected, because it drives the controller with clean logic levels.

Unknown outputs read as known in the reset test
-----------------------------------------------

In Icarus 13, ``$isunknown`` on a concatenation of fast and ready returned 1
for known values, so a reset test built on it counts known outputs as unknown.
Fix: the testbench reduces the two outputs with an XOR and compares the result
with X.

Trim codes changed within a transient left the physical state
-------------------------------------------------------------

The first offset bench with the trim search changed each code with ``alter``
inside one transient. At ff_cold in fast mode 19 of 30 samples ended with out
at a rail and nodes beyond them (vfb at 2.4 V, a floating gate at -2.1 V), a
few microseconds after a code change. Three causes were found in turn:

- A code bit stepped in one time step. With 1 ns edges on the trim pins the
  failures fell to 2 of 30.
- Short strips. res_xhigh_po scales its voltage coefficient with 1/L, and the
  body resistance of the 1.4 um to 44 um strips of the ratio trim (0.35 um
  wide) falls towards zero at a few tens of volts across a strip, which Newton
  reached on the first step after a code change. The 17.5 kohm strips of the
  offset trim had the same form. Fix: every trim strip is 2.85 um wide and
  proportionally longer, which moves that point beyond 80 V. With 1 us edges
  on the trim pins and a breakpoint at each code change, 30 of 30 samples at
  ff_cold passed.
- Steps of 2 us over the switching of the internal word inverters. Across all
  five corners one run of 300 still left the rails (ff_cold, low power,
  sample 14, at the offset code change of the search). A run with 0.2 us steps
  found the state of the buffer. Fix: a search or dwell record that leaves the
  rails is run again once with 0.2 us steps, and the offset bench prints the
  number of such repeats (``retries``).

The same deck with ideal steps on the input (``alter`` of a DC source) left
the buffer at VDD after a 1.7 V to 0.1 V jump, where a 10 ns edge recovers in
1 us. Every level change now comes from a PWL source with 10 us ramps, and the
spec's step keeps its 10 ns edge.

Offset correction held over temperature and supply
--------------------------------------------------

The offset correction is a current set by ibias through a res_xhigh_po strip
between each follower and its pair gate, so its value at the input is a
voltage times the divider ratio. To show that it holds, the codes of every
sample were found at 27 C and 1.8 V and held at each corner, on the schematic
netlists before any trim was drawn (``signoff sim signoff/bucor.toml offset
--schematic``, all five corners, 30 samples, both modes, 2026-12-25). The
largest ``|out - inp|`` over the five levels was:

========  =========  ================
Corner    Fast (mV)  Low power (mV)
========  =========  ================
tt        0.49       0.61
ss_cold   1.09       1.15
ss_hot    0.50       0.54
ff_cold   0.43       0.60 (29 runs)
ff_hot    0.41       0.53
========  =========  ================

ss_cold is the worst corner. The 30th ff_cold low-power run is the false state
of the note above. The ngspice models give res_xhigh_po no temperature
coefficient, so in silicon the correction holds only if ibias is made from a
voltage across a resistor of the same kind.

pair_track at 6.6 mV after the offset trim
------------------------------------------

``signoff run signoff/bucor_pair.toml`` gave pair_track 6.58 mV at tt against
2 mV once the offset trim was drawn, and 6.85 mV on the schematic. At
mid-range each strip carries 0.5 uA, which lifts both pair gates 8.75 mV above
their followers, while the replica gate sat on its follower. In the buffer the
gm loop takes this up as a common-mode shift, but the replica no longer
matched the pair. Fix: the replica gate gets a 70 kohm strip carrying half of
its quarter share of the trim current, so it sits 8.75 mV above its follower
as well. pair_track became -0.56 mV on the schematic.

Runs several times slower on the drawn trims
--------------------------------------------

The first clean-clone CI run with the trims drawn spent 559 s on each burst run
and 136 s on each loop run, three to seven times the figures before the trims,
and was stopped. Magic extracts every unit of the offset DAC and every dummy as
a device of its own: bucor_pair came out with 517 MOSFETs and bucor_lshift with
173, where the schematics hold about 120 instances with ``m``. The trim strips,
drawn as straight bars of up to 112 um, added 20 res_xhigh_po instances, each
costly to evaluate. Fix: ``make netlists`` extracts each drawn cell with
``signoff extract`` and tools/simplify_extraction.py merges identical parallel
MOSFETs into one device with ``mult=N m=N`` (the kit scales the mismatch of a
device by 1/sqrt(mult)), joins the bars of each 2.85 um trim strip and drops
dummies whose terminals are all on one net. signoff/bucor.toml simulates those
netlists through its ``extracted`` keys, while each cell's own configuration
still checks DRC and LVS of the drawn layout. The MOSFETs fell to 212, and one transient operating point of the
buffer went from 5.8 s to 4.3 s with 45 nV of difference at the output.

Model GBW 13.7 % off at ff_cold
-------------------------------

The CI run of commit 822acac gave model_gbw 8.3 % to 13.7 % against 10 % (4 of
5 corners outside), where the drawn core before the trims gave at most 3.4 %.
The strip of the offset trim and its bypass MIM form a doublet near 2.8 MHz,
and above it the pair gate follows its follower through the MIM, divided by the
gate and wiring capacitance of g1 (about 0.32 pF against 3.25 pF). The model
took gm at 10 kHz, below the doublet. Fix: the gm block sweeps the input stage
to 30 MHz at mid-supply, and the model's loop gain carries that measured
response. model_gbw at ff_cold became 5.4 % (``signoff sim signoff/bucor.toml
model --corner ff_cold``, commit eba6f53's netlists before the further
simplification of the extraction).

Offset before trim at the edge of its limit
-------------------------------------------

The offset rows are 3-sigma estimates from 30 samples, whose draws follow the
order of the devices in the netlist. With the same layout, the CI run of
commit 822acac (parallel devices merged) gave offset_l100 -22.9 mV and
offset_l75 -20.3 mV at ff_cold in fast mode, and the run of the netlists of
commit eba6f53 (series trim strips joined as well) gave -18.0 mV and -17.5 mV,
with every level within 18.8 mV at every corner (``signoff sim
signoff/bucor.toml offset``, 300 runs). The trims add under 0.5 mV of sigma at
the input by our estimate (mid-range current units and strips), so the spread
is that of the untrimmed core: about 6.5 mV of sigma at level 1 against the
6.7 mV that 20 mV allows, with a 30-sample estimate that moves by about 13 %.
The rows are met in the runs named in the README, but with little margin; a
larger follower or follower current source would give the margin.

A step under mismatch at 10.4 us in low power
---------------------------------------------

In the same CI run of commit 822acac, sample 30 at ss_cold in low-power mode
settled in 10.38 us against 10 us, with every other of the 150 low-power runs
under 3.4 us. Its capacitor code (17) was found from a tail of -0.36 mV, about
half a step, so the code sits at a quantisation edge, and a tail near the 1.4 mV
band remained after the step in low power at 0 C. With the netlists of commit
eba6f53 the worst of the 150 runs was 3.33 us.

Input resistance halved at ff_hot
---------------------------------

``make datasheet`` on the drawn trims (2026-12-25, netlists of commit 099de0a)
gave an input resistance of 21 MOhm at ff_hot in both modes, where tt gives 40
MOhm and the other corners 34 to 46 MOhm. The leakage bypasses the floating
gates, so it moved no DC ratio, and only the error against a source resistance
grew: 0.5 mV at either rail for 10 kOhm.

The same bench on the netlists of commit 4ae3815 gave 21.1 MOhm again. We put
a 0 V source on every terminal of the capacitor-trim switches in a copy of its
ff_hot deck, with the schematic of bucor_lshift. With the input at 0.1 V the
switches carried almost nothing. With the input at 1.88 V (vfb at 0.30 V) each
off PMOS between inp and a bank node held on vfb (bits 0 to 3 at code 16)
passed 6.1 nA, and the off PMOS between the bit 4 node, held on inp, and vfb
passed 7.7 nA. These 32 nA came on top of the divider's 52 nA (the same copy
with the bank nodes tied to their nets in place of the switches) and made up
the whole excess of the 84.5 nA slope current. The NMOS terminals on inp
carried 0.1 nA or less.

The cause is the kit's pfet_01v8 at 0.15 um. With its gate and well at VDD and
its source 0.1 V under VDD, a 0.84/0.15 device leaks 6.5 nA at ff and 100 C,
41 nA with the source at VDD and 0.76 nA at tt and 100 C. From 0.35 um up the
channel leaks less than the 2 pA of the drain junction at every corner. The
NMOS switches, whose source stays 0.1 V or more above their 0 V gate over the
measured range, leak 2 pA.

Fix: the 20 switch PMOS of both banks are 0.84/0.5, drawn inside the footprint
of the ratio trim's PMOS, so the trim columns keep their outline. The NMOS, the
bit inverters and the junction areas are unchanged. On the netlists of commit
d43e5af (2026-12-26):

- ``signoff sim sweeps/datasheet.toml psrr --at fast=0,1`` gave 34.1 MOhm at
  ff_hot in both modes and 33.9 to 46.1 MOhm over the five corners. The copy
  of the deck gave 34.05 MOhm, against 34.08 MOhm with the bank nodes tied.
- ``signoff sim signoff/bucor.toml trim_cap --corner tt`` gave a step of
  0.0352 % and a step error of 0.060 (0.059 before), from -0.544 % at code 0
  to +0.546 % at code 31.
- ``signoff sim signoff/bucor.toml step track --corner tt,ff_hot`` stayed
  within 0.02 us and 0.01 mV of the CI run of commit 23c7eca.
- The floating gates keep 321.41 fF and 321.37 fF of extracted wiring, and
  ``signoff run signoff/bucor_lshift.toml`` passes.

Untrimmed offset led by the follower sources
--------------------------------------------

``make offset-shares`` on the netlists of commit 4ae3815 gave bucor_lshift the
largest share of the untrimmed offset at tt, 3.51 to 3.90 mV of sigma at the
input in the fast mode and 2.75 to 3.22 mV in low power. With mismatch in every
block the figures were 5.62 to 5.97 mV and 5.14 to 5.53 mV. Most of the share
came from the follower current sources, eight 4/2 units (64 um2) each. By our
estimate their 1 mV of Vth sigma is 2 % of current, which the follower's gm
turns into 0.8 mV at the pair gate and about 2.7 mV at the input, against
1.8 mV from the followers themselves.

Fix: each source is sixteen 4/4 units and the bias diode four, four times the
area at the same W/L, so Vdsat and the headroom under gp stay where they were.
The 36 fingers and two dummies form one row as wide as the MIM array, the pairs
of both sources alternating and mirrored about the diode in the middle. The
cell keeps its outline, and the floating gates keep 321.41 fF and 321.37 fF of
extracted wiring. ``signoff run signoff/bucor_lshift.toml`` passes. The runs
on the netlists of commit dd4afcd, against the figures before:

=======================================  ===================  ===================
Run                                      Before               After
=======================================  ===================  ===================
offset-shares, bucor_lshift, fast        3.51 to 3.90 mV      2.25 to 3.03 mV
offset-shares, bucor_lshift, low power   2.75 to 3.22 mV      2.14 to 2.85 mV
offset-shares, every block, fast         5.62 to 5.97 mV      3.93 to 4.27 mV
offset-shares, every block, low power    5.14 to 5.53 mV      4.05 to 4.45 mV
modeswitch at ss_hot, to_fast_us         0.74 us              0.76 us
modeswitch at ss_hot, to_lp_us           1.78 us              1.79 us
step at ss_cold, settle_fast             1.44 us              1.40 us
step at ss_cold, settle_lp               2.95 us              2.93 us
=======================================  ===================  ===================

Only the draws of bucor_lshift changed, so the other shares are those of the
run before. The root-sum-square of the three shares fell from 4.9 to 5.2 mV
to 4.1 to 4.6 mV in the fast mode and from 4.6 to 4.9 mV to 4.2 to 4.6 mV in
low power. The all-block sigma fell further, because in the new draws the share
of bucor_lshift anticorrelates with that of bucor_fc (r of -0.22 to -0.35).

The sources load ib with four times the gate area. The mode switch stays within
the 0.8 us and 1.83 us that the controller's counts allow with their 50 %
margin. At ss_cold in the fast mode with the input at 1.52 V, where gp is
highest, each source keeps 0.366 V across it against a Vdsat of 0.086 V (0.366 V
and 0.087 V before), and 0.418 V against 0.053 V in low power. These come from
the operating point of the track deck with the input held at 0.1 V, VDD/2 and
VDD - 0.1 V. ``signoff sim signoff/bucor.toml gmsweep --corner ss_cold`` gave
0.137 % (0.136 % before), and track at ss_cold and ff_hot moved no figure by
more than 0.002 mV, the largest being 3.88 mV at ff_hot in low power.
