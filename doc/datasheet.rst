BUCOR datasheet
===============

BUCOR is a rail-to-rail unity-gain buffer for SKY130 (sky130A) that drives the 2 pF sampling
capacitor of an on-die telemetry ADC. It reads supply droop and thermal diodes anywhere from 0 V
to VDD, draws about 22 µA in its always-on low-power mode and about 88 µA in its fast mode, and
comes with a small mode controller in RTL that switches it to the fast mode for burst sampling.
Three static trim words take a die's offset within 1.5 mV at every corner. Figures without a run
of their own come from the clean-clone CI run of commit 96f35ce, extracted core, as in the
characteristics table.

The input pair sees both inputs through PMOS source followers whose floating gates sit on
compensated capacitive dividers, fg = vin/3 + 2·vfb/3. A feedback OTA holds the pair's common
source at that of a replica, so the input-stage gm changes by about 0.01 % from 0 V to VDD.
A folded cascode and a class-AB output stage follow, with Cc returned into the cascode sources.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V, 0 °C to 100 °C
   * - inp
     - in
     - signal, 0 V to VDD
   * - inn
     - in
     - tied to out by the user
   * - out
     - out
     - drives the 2 pF sampling capacitor, 0.1 V to VDD − 0.1 V
   * - fast
     - in
     - 1 selects the fast mode, CMOS levels, driven by bucor_ctrl
   * - ibias
     - in
     - 1 µA sourced into the pin, 0.95 µA to 1.2 µA
   * - ratio5 … ratio0
     - in
     - ratio trim word, static CMOS levels, code 32 untrimmed
   * - cap4 … cap0
     - in
     - capacitor trim word, static CMOS levels, code 16 untrimmed
   * - offset_fast6 … offset_fast0
     - in
     - offset trim word of the fast mode, static CMOS levels, code 64 untrimmed
   * - offset_lp6 … offset_lp0
     - in
     - offset trim word of the low-power mode, static CMOS levels, code 64 untrimmed
   * - clk
     - in (bucor_ctrl)
     - ADC clock, 50 ns period
   * - rst_n
     - in (bucor_ctrl)
     - asynchronous reset, active low
   * - burst_req
     - in (bucor_ctrl)
     - asynchronous request for the fast mode
   * - ready
     - out (bucor_ctrl)
     - the buffer has settled in the mode that fast shows

Modes and the controller
------------------------

The low-power mode is the normal state. It meets every row of the specification with a quarter
of the fast mode's current, at a GBW between 0.87 MHz and 1.4 MHz. The fast mode raises every bias
current by switching mirror fingers at their gates, so no switch sits in the signal path, and the
GBW rises to between 3.4 MHz and 5.3 MHz (CI run of commit 96f35ce), both with the output between
0.2 V and VDD − 0.2 V as under "Electrical characteristics". Cc is the same in both modes.

bucor_ctrl (logic/bucor_ctrl.sv) synchronises burst_req to clk in two flip-flops. When the
synchronised request rises it raises fast, holds ready low for FAST_CYCLES clocks and then raises
ready. When the request falls it drops ready first, then fast, counts LP_CYCLES clocks and raises
ready again. After reset fast and ready are low, and ready rises after LP_CYCLES. The ADC must
sample only while fast and ready are both high.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Time at 50 ns
     - Set from
   * - FAST_CYCLES
     - 44
     - 2.20 µs
     - worst mode change into fast, 1.465 µs at ss_hot, with 50 % margin
   * - LP_CYCLES
     - 71
     - 3.55 µs
     - worst mode change into low power, 2.345 µs at ss_hot, with 50 % margin

The mode change is measured on transistors at every corner by the modeswitch bench, because the
fingers that switch onto live bias lines share charge with them.

Electrical characteristics
--------------------------

Min and max are taken over the five corners (tt at 1.8 V and 27 °C, ss at 1.62 V and ff at
1.98 V, each at 0 °C and 100 °C, passives moving with the transistors), both modes where the row
sets none, and every level and sample of the row. Typ is the worst figure at tt. The extracted
core means bucor_lshift, bucor_pair and bucor_fbota from their extracted layouts and the other
blocks from schematics with estimated wire loads.

Every bench of the whole buffer drives inp through a 1 kΩ source, loads out with 2 pF and
sources 1 µA into ibias where its row names no other value. The figures of three groups of rows
hold only under the conditions of their bench:

.. list-table::
   :header-rows: 1

   * - Rows
     - Condition of the figures
   * - gbw_fast, gbw_lp, pm_fast, pm_lp, gain_fast, gain_lp, and the load figures under "Load
       capacitance"
     - The input, and with it the output, is held at five levels evenly spaced from 0.2 V to
       VDD − 0.2 V, and the worst level is given. Within 0.2 V of either rail the output stage
       loses gain, and the GBW and phase margin are lower than these figures; no bench measures
       them there. The output range of 0.1 V to VDD − 0.1 V in the pin table is that of the
       tracking rows main_tt and main.
   * - settle_fast, settle_lp, settle_fall_fast, settle_fall_lp, settle_mc_fast, settle_mc_lp
     - The input steps between 0.1 V and 1.5 V in 10 ns from a 1 kΩ source, and the output has
       settled once it stays within 0.1 % of its 1.4 V step about its final value. A larger source
       resistance lengthens the step; no bench runs another.
   * - startup_gmloop, startup_out
     - The supply and the ibias current ramp together from 0 in 100 µs, and the errors are read
       500 µs after the end of the ramp, with the input at 0.1 V, VDD/2 and VDD − 0.1 V. After
       power-up the output approaches its DC accuracy with the dividers' time constant, about 64 µs
       at nominal passives, so a reading taken sooner after the ramp carries a larger error.

.. characteristics: written by tools/results.py, do not edit by hand

Run: ``signoff run signoff/bucor.toml`` of 2026-12-26 on commit 1b29198.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source
     - Status
   * - Unity-gain tracking error, 0 to VDD triangle plus sine, input 0.1 V to VDD - 0.1 V, both modes, typical (main_tt)
     - 0.645
     - 3.35
     - 3.35
     - ≤ 10
     - mV
     - extracted core
     - met
   * - Unity-gain tracking error, 0 to VDD triangle plus sine, input 0.1 V to VDD - 0.1 V, both modes (main)
     - 0.626
     - 3.35
     - 4.07
     - ≤ 10
     - mV
     - extracted core
     - met
   * - Whole buffer driven by its mode controller in the run (RTL through d_cosim, fast through a kit standard cell): largest \|out - inp\| while ready is high, through bursts at three input levels (main_burst)
     - 0.741
     - 0.968
     - 1.53
     - ≤ 2
     - mV
     - extracted core
     - met
   * - Input-stage gm variation, both inputs swept together from 0 to VDD, fast mode, against mid-supply (gm_var_fast)
     - 0.00539
     - 0.00539
     - 0.136
     - ≤ 3
     - %
     - extracted core
     - met
   * - Unity-gain frequency of the buffer loop, 2 pF load, fast mode (gbw_fast)
     - 3.43
     - 4.47
     - 5.3
     - ≥ 3
     - MHz
     - extracted core
     - met
   * - Unity-gain frequency of the buffer loop, 2 pF load, low-power mode (gbw_lp)
     - 0.873
     - 1.16
     - 1.41
     - ≥ 0.6
     - MHz
     - extracted core
     - met
   * - Phase margin of the buffer loop, 2 pF load, fast mode (pm_fast)
     - 60.9
     - 64
     - 67.6
     - ≥ 55
     - deg
     - extracted core
     - met
   * - Phase margin of the buffer loop, 2 pF load, low-power mode (pm_lp)
     - 66.2
     - 69
     - 73
     - ≥ 55
     - deg
     - extracted core
     - met
   * - Open-loop DC gain, output 0.2 V to VDD - 0.2 V, fast mode (gain_fast)
     - 73.2
     - 83.4
     - 87.9
     - ≥ 66
     - dB
     - extracted core
     - met
   * - Open-loop DC gain, output 0.2 V to VDD - 0.2 V, low-power mode (gain_lp)
     - 71.9
     - 83.6
     - 84.3
     - ≥ 66
     - dB
     - extracted core
     - met
   * - Phase margin of the gm-control loop, fast mode (gmloop_pm_fast)
     - 74.8
     - 76.3
     - 77.8
     - ≥ 55
     - deg
     - extracted core
     - met
   * - Phase margin of the gm-control loop, low-power mode (gmloop_pm_lp)
     - 75
     - 77.2
     - 79.3
     - ≥ 55
     - deg
     - extracted core
     - met
   * - Unity-gain step from 0.1 V to 1.5 V, settling to 0.1 %, fast mode (settle_fast)
     - 0.629
     - 0.717
     - 1.33
     - ≤ 2
     - us
     - extracted core
     - met
   * - Unity-gain step from 0.1 V to 1.5 V, settling to 0.1 %, low-power mode (settle_lp)
     - 1.54
     - 2.31
     - 2.9
     - ≤ 10
     - us
     - extracted core
     - met
   * - Input offset before trim at 0.1 V (level 0), 3-sigma of 30 mismatch samples, both modes, every corner (offset_l0)
     - -15.7
     - 16.3
     - 17.1
     - ≥ -20 and ≤ 20
     - mV
     - extracted core
     - met
   * - Input offset before trim at a quarter of the way from 0.1 V to VDD - 0.1 V (level 0.25), 3-sigma of 30 mismatch samples, both modes, every corner (offset_l25)
     - -14.3
     - 15.6
     - 16.3
     - ≥ -20 and ≤ 20
     - mV
     - extracted core
     - met
   * - Input offset before trim at mid-way between 0.1 V and VDD - 0.1 V (level 0.5), 3-sigma of 30 mismatch samples, both modes, every corner (offset_l50)
     - -14
     - 15.6
     - 16.3
     - ≥ -20 and ≤ 20
     - mV
     - extracted core
     - met
   * - Input offset before trim at three quarters of the way from 0.1 V to VDD - 0.1 V (level 0.75), 3-sigma of 30 mismatch samples, both modes, every corner (offset_l75)
     - -14.3
     - 16.3
     - 17.1
     - ≥ -20 and ≤ 20
     - mV
     - extracted core
     - met
   * - Input offset before trim at VDD - 0.1 V (level 1), 3-sigma of 30 mismatch samples, both modes, every corner (offset_l100)
     - -15.4
     - 17.5
     - 18.6
     - ≥ -20 and ≤ 20
     - mV
     - extracted core
     - met
   * - Supply current, fast mode, typical, 1.8 V (idd_fast)
     - 87.7
     - 87.7
     - 87.7
     - ≤ 120
     - uA
     - extracted core
     - met
   * - Supply current, low-power mode, typical, 1.8 V (idd_lp)
     - 21.7
     - 21.7
     - 21.7
     - ≤ 25
     - uA
     - extracted core
     - met
   * - Replica and gm-control loop after a slow supply ramp, common-source error against the replica (startup_gmloop)
     - 0.408
     - 1.15
     - 1.66
     - ≤ 10
     - mV
     - extracted core
     - met
   * - Buffer output after a slow supply ramp, error against the input (startup_out)
     - 0.0541
     - 0.762
     - 1.22
     - ≤ 10
     - mV
     - extracted core
     - met
   * - Python model against the transistors, fast-mode GBW error (model_gbw)
     - 5.94
     - 7.05
     - 7.67
     - ≤ 10
     - %
     - model, extracted blocks
     - met
   * - THD of a 1.4 Vpp 1 kHz tone at 1.8 V, from the model (thd)
     - -95.4
     - -95.4
     - -95.4
     - ≤ -60
     - dB
     - model, extracted blocks
     - met (stretch)
   * - Input-referred noise at 100 kHz, fast mode, from .noise (noise)
     - 157
     - 170
     - 204
     - ≤ 150
     - nV/rtHz
     - extracted core
     - missed (stretch)
   * - Mode controller, self-checking bench, failed checks (logic_bench)
     - 0
     - 0
     - 0
     - ≤ 0
     - 
     - RTL
     - met
   * - Mode controller, outputs unknown after reset (logic_reset)
     - 0
     - 0
     - 0
     - ≤ 0
     - 
     - RTL
     - met
   * - Mode controller through the stock OpenROAD flow, routing and DRC violations (flow_violations)
     - 0
     - 0
     - 0
     - ≤ 0
     - 
     - routed netlist
     - met
   * - Mode controller, worst setup slack at slow and fast corners with 5 % derate (flow_setup)
     - 37.9
     - 37.9
     - 37.9
     - ≥ 0
     - ns
     - routed netlist
     - met
   * - Mode controller, worst hold slack at slow and fast corners with 5 % derate (flow_hold)
     - 0.198
     - 0.198
     - 0.198
     - ≥ 0
     - ns
     - routed netlist
     - met
   * - Unity-gain step from 1.5 V back to 0.1 V, settling to 0.1 %, fast mode (settle_fall_fast)
     - 0.756
     - 0.933
     - 1.33
     - ≤ 2
     - us
     - extracted core
     - met
   * - Unity-gain step from 1.5 V back to 0.1 V, settling to 0.1 %, low-power mode (settle_fall_lp)
     - 2.09
     - 2.7
     - 3.44
     - ≤ 10
     - us
     - extracted core
     - met
   * - Rising step from 0.1 V to 1.5 V under mismatch with the codes of the trim search held, settling to 0.1 % of the output after 500 us at 1.5 V, every one of 30 samples, fast mode (settle_mc_fast)
     - 0.29
     - 0.861
     - 1.73
     - ≤ 2
     - us
     - extracted core
     - met
   * - Rising step from 0.1 V to 1.5 V under mismatch with the codes of the trim search held, settling to 0.1 % of the output after 500 us at 1.5 V, every one of 30 samples, low-power mode (settle_mc_lp)
     - 1.19
     - 2.58
     - 3.33
     - ≤ 10
     - us
     - extracted core
     - met
   * - Settling after fast is raised, out within 0.1 % of VDD and vcs within 10 mV of vcs_ref, worst of three input levels (mode_to_fast)
     - 0.746
     - 1.13
     - 1.47
     - ≤ 2
     - us
     - extracted core
     - met (stretch)
   * - Settling after fast is dropped, out within 0.1 % of VDD and vcs within 10 mV of vcs_ref, worst of three input levels (mode_to_lp)
     - 1.39
     - 1.7
     - 2.34
     - ≤ 10
     - us
     - extracted core
     - met (stretch)
   * - Largest \|out - inp\| over the five offset levels with the codes of the trim search held, every one of 30 mismatch samples, both modes (offset_trimmed)
     - 0.0307
     - 0.842
     - 1.43
     - ≤ 2
     - mV
     - extracted core
     - met
   * - No code of the trim search at either end of its range, every one of 30 mismatch samples, both modes (trim_codes_inside)
     - 12
     - 12
     - 15
     - ≥ 1
     - 
     - extracted core
     - met
   * - Ratio trim swept through its 64 codes: every step between half and one and a half of the endpoint step, so the word is monotonic (trim_ratio_steps)
     - 0.0825
     - 0.0825
     - 0.0825
     - ≤ 0.5
     - 
     - extracted core
     - met
   * - Capacitor trim swept through its 32 codes: every step between half and one and a half of the endpoint step, so the word is monotonic (trim_cap_steps)
     - 0.0597
     - 0.0597
     - 0.0597
     - ≤ 0.5
     - 
     - extracted core
     - met
   * - Offset word of each mode swept through its 128 codes: every step between half and one and a half of the endpoint step, so the word is monotonic (trim_offset_steps)
     - 0.0646
     - 0.0654
     - 0.0654
     - ≤ 0.5
     - 
     - extracted core
     - met
   * - Local loops of Cc and the class-AB control: least damping ratio of the poles in the closed-loop impedance at out, dp, ns1, pg and ng, input at 0.2 V, VDD/2 and VDD - 0.2 V, lowest stated bias current, fast mode (local_damping_fast)
     - 0.46
     - 0.471
     - 0.486
     - ≥ 0.4
     - 
     - extracted core
     - met
   * - Local loops of Cc and the class-AB control: least damping ratio of the poles in the closed-loop impedance at out, dp, ns1, pg and ng, input at 0.2 V, VDD/2 and VDD - 0.2 V, lowest stated bias current, low-power mode (local_damping_lp)
     - 0.447
     - 0.474
     - 0.503
     - ≥ 0.4
     - 
     - extracted core
     - met
   * - Local loops of Cc and the class-AB control: least damping ratio at out, dp, ns1, pg and ng, three input levels, lowest stated bias current, fast mode, at least 0.1 so that no pole pair is near the right half-plane (local_stable_fast)
     - 0.46
     - 0.471
     - 0.486
     - ≥ 0.1
     - 
     - extracted core
     - met
   * - Local loops of Cc and the class-AB control: least damping ratio at out, dp, ns1, pg and ng, three input levels, lowest stated bias current, low-power mode, at least 0.1 so that no pole pair is near the right half-plane (local_stable_lp)
     - 0.447
     - 0.474
     - 0.503
     - ≥ 0.1
     - 
     - extracted core
     - met
   * - PSRR from vdd at 1 kHz, fast mode
     - 75.4
     - 75.8
     - 77.6
     - 
     - dB
     - extracted core, make datasheet
     - no limit
   * - PSRR from vdd at 1 kHz, low power mode
     - 63.2
     - 67.2
     - 69.9
     - 
     - dB
     - extracted core, make datasheet
     - no limit
   * - PSRR from vdd at 100 kHz, fast mode
     - 34.4
     - 36.7
     - 38.2
     - 
     - dB
     - extracted core, make datasheet
     - no limit
   * - PSRR from vdd at 100 kHz, low power mode
     - 21.7
     - 24.3
     - 26.1
     - 
     - dB
     - extracted core, make datasheet
     - no limit
   * - PSRR from vdd at 1 MHz, fast mode
     - 14.5
     - 17
     - 18.8
     - 
     - dB
     - extracted core, make datasheet
     - no limit
   * - PSRR from vdd at 1 MHz, low power mode
     - 3.62
     - 5.22
     - 6.61
     - 
     - dB
     - extracted core, make datasheet
     - no limit
   * - Input resistance, 0.1 V to VDD - 0.1 V
     - 34.1
     - 40
     - 46.1
     - 
     - MΩ
     - extracted core, make datasheet
     - no limit

.. end of characteristics

Input resistance and source resistance
--------------------------------------

The dividers tie inp to vfb through their resistor chains, so the input is resistive at DC. The
input resistance in the table is the slope of the input current between 0.1 V and VDD − 0.1 V.
The input current is zero where vin equals the level of vfb that the loop sets, near 0.42·VDD,
so a source resistance Rs adds an error of Rs·(vin − 0.42·VDD)/Rin. With Rin = 40 MΩ and
Rs = 10 kΩ (tt, ``make datasheet``) this is 0.26 mV at either rail at 1.8 V. The fast corners with
low passives give the least, 33.9 MΩ, and 0.34 mV at 1.98 V (``signoff sim sweeps/datasheet.toml
psrr --at fast=0,1`` of 2026-12-26 on commit d43e5af).

Load capacitance
----------------

The buffer is compensated for the 2 pF sampling capacitor. A larger load lowers the output pole,
so the phase margin falls. At ff_cold, the corner with the least margin, the fast mode keeps
60.9, 55.2 and 46.4 degrees at 2, 5 and 10 pF, and the low-power mode 66.2, 61.5 and 53.7 degrees,
the worst of five output levels from 0.2 V to VDD − 0.2 V (``signoff sim sweeps/datasheet.toml
loop --corner ff_cold --at fast=0,1 --at cload=2p,5p,10p``, the load half of ``make datasheet``,
of 2026-12-26 on commit fa820ba, extracted core). Loads above about 5 pF take the fast mode below
55 degrees, and the low-power mode falls below 55 degrees between 5 and 10 pF. Within 0.2 V of
either rail the phase margin is lower than these figures; no bench measures it there. The doublet
of the offset trim costs about 5 degrees of this against the core before the trims.

Supply rejection
----------------

The rejection from vdd to out in the table is read from an AC run of the unity-gain buffer at
VDD/2 (``make datasheet``). In low-power mode two supply paths cancel near 1.3 kHz at tt, which
lifts the 1 kHz figure a few dB above the 69 dB that the mode gives at 100 Hz. Above the GBW of
each mode the rejection falls to a few dB.

Trim
----

Three static words take a die to the nominal part: the ratio trim (6 bits) moves the resistor
ratio of the inp divider, the capacitor trim (5 bits) moves 0.5 fF steps of capacitance between
the input and vfb sides of the inp floating gate, and one offset word for each mode (7 bits each)
sets a current from ibias through a strip between each follower and its pair gate. The code at
mid-range (32, 16 and 64) is the untrimmed part, and the characteristics above are measured there.

.. list-table::
   :header-rows: 1

   * - Word
     - Step at tt
     - Range
   * - ratio5 … ratio0
     - 0.49 mV/V of output slope
     - ±16 mV/V
   * - cap4 … cap0
     - 0.035 % of the capacitive ratio, about 0.7 mV of tail 10 µs after a 1.4 V step
     - ±0.55 %
   * - offset_fast6 … offset_fast0, offset_lp6 … offset_lp0
     - 0.42 mV at the input
     - ±27 mV

The codes are found at 27 °C and 1.8 V: the ratio code from the output error at 0.1 V and 1.7 V,
the capacitor code from the output 10 µs after a 0.1 V to 1.5 V step against its settled value,
and the offset word of each mode from the error at 0.9 V in that mode, with one check. They then
hold at every supply and temperature. The README gives the procedure and the error budget
(1.81 mV against the trimmed limit of 2 mV).

.. trim: written by tools/results.py, do not edit by hand

Worst over 30 samples and the five levels at each corner and mode. Run: ``signoff run signoff/bucor.toml`` of 2026-12-26 on commit 1b29198.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mode
     - Before trim, 3σ (mV)
     - Codes held, worst (mV)
     - Sample
     - Step under mismatch, worst (µs)
     - Sample
   * - tt
     - fast
     - 15.9
     - 0.63
     - 29
     - 0.86
     - 16
   * - tt
     - low power
     - 17.5
     - 0.84
     - 29
     - 2.58
     - 6
   * - ss_cold
     - fast
     - 15.5
     - 1.43
     - 29
     - 1.73
     - 1
   * - ss_cold
     - low power
     - 17.3
     - 1.30
     - 29
     - 3.33
     - 14
   * - ss_hot
     - fast
     - 15.4
     - 0.68
     - 29
     - 1.16
     - 18
   * - ss_hot
     - low power
     - 16.4
     - 0.50
     - 30
     - 3.16
     - 16
   * - ff_cold
     - fast
     - 16.3
     - 0.53
     - 6
     - 0.75
     - 16
   * - ff_cold
     - low power
     - 18.6
     - 0.49
     - 15
     - 2.09
     - 16
   * - ff_hot
     - fast
     - 16.3
     - 0.41
     - 25
     - 0.76
     - 18
   * - ff_hot
     - low power
     - 18.0
     - 0.45
     - 1
     - 2.25
     - 26

.. end of trim


Distortion
----------

The characteristics give the model's THD of a 1.4 Vpp 1 kHz tone at 1.8 V. The transistor buffer
with the same tone and spectrum method gives −116.0 dB in fast mode and −112.7 dB in low power at
tt (``make thd`` of 2026-12-25 on commit 099de0a, extracted core), about 15 dB below the model.

Curves
------

The curves are drawn by ``make plots`` (tools/plots.py). Each names the run that made it.

.. image:: plots/gm_vs_vcm.png
.. image:: plots/loop_tt.png
.. image:: plots/step_tt.png
.. image:: plots/offset_hist.png
.. image:: plots/offset_code.png
.. image:: plots/step_trimmed.png
.. image:: plots/noise.png
.. image:: plots/thd_model.png
.. image:: plots/pm_vs_load.png
.. image:: plots/psrr.png

Layout
------

layout/draw_core.py draws the three cells of the input stage and gm loop. bucor_fc, bucor_out
and bucor_bias are not drawn yet.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (µm)
     - Area (µm²)
   * - bucor_lshift
     - 334.44 × 200.06
     - 66,908
   * - bucor_pair
     - 160.98 × 142.86
     - 22,997
   * - bucor_fbota
     - 50.73 × 62.68
     - 3,179

The three cells take 93,084 µm² (sizes as printed by ``make layout``). The dividers' MIM units and
resistor strips take most of it, and the trims about half as much again.

.. image:: plots/bucor_lshift.png
.. image:: plots/bucor_pair.png
.. image:: plots/bucor_fbota.png
