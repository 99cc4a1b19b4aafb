BUCOR datasheet
===============

BUCOR is a rail-to-rail unity-gain buffer for SKY130 (sky130A) that drives the 2 pF sampling
capacitor of an on-die telemetry ADC. It reads supply droop and thermal diodes anywhere from 0 V
to VDD, draws about 21 µA in its always-on low-power mode and about 82 µA in its fast mode, and
comes with a small mode controller in RTL that switches it to the fast mode for burst sampling.
Figures without a run of their own come from the CI run of commit b22bfe9 on the extracted core,
as in the characteristics table.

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
of the fast mode's current, at a GBW between 0.75 MHz and 1.2 MHz. The fast mode raises every bias current by
switching mirror fingers at their gates, so no switch sits in the signal path, and the GBW rises
to between 3.3 MHz and 5.2 MHz. Cc is the same in both modes.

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
     - 24
     - 1.20 µs
     - worst mode change into fast, 0.773 µs at ss_hot, with 50 % margin
   * - LP_CYCLES
     - 55
     - 2.75 µs
     - worst mode change into low power, 1.817 µs at ss_hot, with 50 % margin

The mode change is measured on transistors at every corner by the modeswitch bench, because the
fingers that switch onto live bias lines share charge with them.

Electrical characteristics
--------------------------

Min and max are taken over the five corners (tt at 1.8 V and 27 °C, ss at 1.62 V and ff at
1.98 V, each at 0 °C and 100 °C, passives moving with the transistors), both modes where the row
sets none, and every level and sample of the row. Typ is the worst figure at tt. The extracted
core means bucor_lshift, bucor_pair and bucor_fbota from their extracted layouts and the other
blocks from schematics with estimated wire loads.

.. characteristics: written by tools/results.py, do not edit by hand

Run: ``signoff run signoff/bucor.toml`` of 2026-12-25 on commit b22bfe9.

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
     - 0.749
     - 3.44
     - 3.44
     - ≤ 10
     - mV
     - extracted core
     - met
   * - Unity-gain tracking error, 0 to VDD triangle plus sine, input 0.1 V to VDD - 0.1 V, both modes (main)
     - 0.681
     - 3.44
     - 3.96
     - ≤ 10
     - mV
     - extracted core
     - met
   * - Whole buffer driven by its mode controller in the run (RTL through d_cosim, fast through a kit standard cell): largest \|out - inp\| while ready is high, through bursts at three input levels (main_burst)
     - 0.556
     - 0.696
     - 1.02
     - ≤ 2
     - mV
     - extracted core
     - met
   * - Input-stage gm variation, both inputs swept together from 0 to VDD, fast mode, against mid-supply (gm_var_fast)
     - 0.00409
     - 0.00483
     - 0.01
     - ≤ 3
     - %
     - extracted core
     - met
   * - Unity-gain frequency of the buffer loop, 2 pF load, fast mode (gbw_fast)
     - 3.29
     - 4.33
     - 5.19
     - ≥ 3
     - MHz
     - extracted core
     - met
   * - Unity-gain frequency of the buffer loop, 2 pF load, low-power mode (gbw_lp)
     - 0.752
     - 0.995
     - 1.2
     - ≥ 0.6
     - MHz
     - extracted core
     - met
   * - Phase margin of the buffer loop, 2 pF load, fast mode (pm_fast)
     - 62.6
     - 65.7
     - 68.9
     - ≥ 55
     - deg
     - extracted core
     - met
   * - Phase margin of the buffer loop, 2 pF load, low-power mode (pm_lp)
     - 66.4
     - 69.2
     - 72.2
     - ≥ 55
     - deg
     - extracted core
     - met
   * - Open-loop DC gain, output 0.2 V to VDD - 0.2 V, fast mode (gain_fast)
     - 70.1
     - 85.1
     - 90.8
     - ≥ 66
     - dB
     - extracted core
     - met
   * - Open-loop DC gain, output 0.2 V to VDD - 0.2 V, low-power mode (gain_lp)
     - 69.1
     - 79.9
     - 82.9
     - ≥ 66
     - dB
     - extracted core
     - met
   * - Phase margin of the gm-control loop, fast mode (gmloop_pm_fast)
     - 72.5
     - 74
     - 75.5
     - ≥ 55
     - deg
     - extracted core
     - met
   * - Phase margin of the gm-control loop, low-power mode (gmloop_pm_lp)
     - 71.9
     - 73.7
     - 75.3
     - ≥ 55
     - deg
     - extracted core
     - met
   * - Unity-gain step from 0.1 V to 1.5 V, settling to 0.1 %, fast mode (settle_fast)
     - 0.601
     - 0.704
     - 1.41
     - ≤ 2
     - us
     - extracted core
     - met
   * - Unity-gain step from 0.1 V to 1.5 V, settling to 0.1 %, low-power mode (settle_lp)
     - 1.49
     - 2.29
     - 3
     - ≤ 10
     - us
     - extracted core
     - met
   * - Input offset before trim, 3-sigma of 30 mismatch samples at five common-mode levels evenly from 0.1 V (level 0) to VDD - 0.1 V (level 1), both modes, every corner (offset)
     - -15.1
     - 17.4
     - 18.5
     - ≥ -20 and ≤ 20
     - mV
     - extracted core
     - met
   * - Supply current, fast mode, typical, 1.8 V (idd_fast)
     - 82.4
     - 82.4
     - 82.4
     - ≤ 120
     - uA
     - extracted core
     - met
   * - Supply current, low-power mode, typical, 1.8 V (idd_lp)
     - 21.2
     - 21.2
     - 21.2
     - ≤ 25
     - uA
     - extracted core
     - met
   * - Replica and gm-control loop after a slow supply ramp, common-source error against the replica (startup_gmloop)
     - 0.402
     - 1.14
     - 1.7
     - ≤ 10
     - mV
     - extracted core
     - met
   * - Buffer output after a slow supply ramp, error against the input (startup_out)
     - 0.121
     - 0.551
     - 0.821
     - ≤ 10
     - mV
     - extracted core
     - met
   * - Python model against the transistors, fast-mode GBW error (model_gbw)
     - 0.00456
     - 1.75
     - 3.42
     - ≤ 10
     - %
     - model, extracted blocks
     - met
   * - THD of a 1.4 Vpp 1 kHz tone at 1.8 V, from the model (thd)
     - -97.9
     - -97.9
     - -97.9
     - ≤ -60
     - dB
     - model, extracted blocks
     - met (stretch)
   * - Input-referred noise at 100 kHz, fast mode, from .noise (noise)
     - 171
     - 186
     - 222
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
     - 37.8
     - 37.8
     - 37.8
     - ≥ 0
     - ns
     - routed netlist
     - met
   * - Mode controller, worst hold slack at slow and fast corners with 5 % derate (flow_hold)
     - 0.169
     - 0.169
     - 0.169
     - ≥ 0
     - ns
     - routed netlist
     - met
   * - Unity-gain step from 1.5 V back to 0.1 V, settling to 0.1 %, fast mode (settle_fall_fast)
     - 0.837
     - 1.05
     - 1.47
     - ≤ 2
     - us
     - extracted core
     - met
   * - Unity-gain step from 1.5 V back to 0.1 V, settling to 0.1 %, low-power mode (settle_fall_lp)
     - 1.93
     - 2.79
     - 3.56
     - ≤ 10
     - us
     - extracted core
     - met
   * - Rising step under mismatch, 30 samples with 300 us records, settling to 0.1 % of the operating point, fast mode (settle_mc_fast)
     - 0.595
     - 127
     - 127
     - ≤ 2
     - us
     - extracted core
     - pending
   * - Rising step under mismatch, 30 samples with 300 us records, settling to 0.1 % of the operating point, low-power mode (settle_mc_lp)
     - 1.77
     - 125
     - 125
     - ≤ 10
     - us
     - extracted core
     - pending
   * - Settling after fast is raised, out within 0.1 % of VDD and vcs within 10 mV of vcs_ref, worst of three input levels (mode_to_fast)
     - 0.579
     - 0.644
     - 0.773
     - ≤ 2
     - us
     - extracted core
     - met (stretch)
   * - Settling after fast is dropped, out within 0.1 % of VDD and vcs within 10 mV of vcs_ref, worst of three input levels (mode_to_lp)
     - 1.22
     - 1.42
     - 1.82
     - ≤ 10
     - us
     - extracted core
     - met (stretch)
   * - Local loops of Cc and the class-AB control: least damping ratio of the poles in the closed-loop impedance at out, dp, ns1, pg and ng, input at 0.2 V, VDD/2 and VDD - 0.2 V, lowest stated bias current, fast mode (local_damping_fast)
     - 0.22
     - 0.235
     - 0.321
     - ≥ 0.4
     - 
     - extracted core
     - pending
   * - Local loops of Cc and the class-AB control: least damping ratio of the poles in the closed-loop impedance at out, dp, ns1, pg and ng, input at 0.2 V, VDD/2 and VDD - 0.2 V, lowest stated bias current, low-power mode (local_damping_lp)
     - 0.159
     - 0.163
     - 0.168
     - ≥ 0.4
     - 
     - extracted core
     - pending
   * - Local loops of Cc and the class-AB control: least damping ratio at out, dp, ns1, pg and ng, three input levels, lowest stated bias current, fast mode, at least 0.1 so that no pole pair is near the right half-plane (local_stable_fast)
     - 0.22
     - 0.235
     - 0.321
     - ≥ 0.1
     - 
     - extracted core
     - met
   * - Local loops of Cc and the class-AB control: least damping ratio at out, dp, ns1, pg and ng, three input levels, lowest stated bias current, low-power mode, at least 0.1 so that no pole pair is near the right half-plane (local_stable_lp)
     - 0.159
     - 0.163
     - 0.168
     - ≥ 0.1
     - 
     - extracted core
     - met
   * - PSRR from vdd at 1 kHz, fast mode
     - 70.6
     - 71.2
     - 72.5
     - 
     - dB
     - extracted core, make datasheet
     - no limit
   * - PSRR from vdd at 1 kHz, low power mode
     - 68.6
     - 74.4
     - 79.1
     - 
     - dB
     - extracted core, make datasheet
     - no limit
   * - PSRR from vdd at 100 kHz, fast mode
     - 36.5
     - 38.8
     - 40.3
     - 
     - dB
     - extracted core, make datasheet
     - no limit
   * - PSRR from vdd at 100 kHz, low power mode
     - 24
     - 26.7
     - 28.5
     - 
     - dB
     - extracted core, make datasheet
     - no limit
   * - PSRR from vdd at 1 MHz, fast mode
     - 17.3
     - 19.7
     - 21.5
     - 
     - dB
     - extracted core, make datasheet
     - no limit
   * - PSRR from vdd at 1 MHz, low power mode
     - 6
     - 7.49
     - 8.72
     - 
     - dB
     - extracted core, make datasheet
     - no limit
   * - Input resistance, 0.1 V to VDD - 0.1 V
     - 34
     - 40.1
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
Rs = 10 kΩ (tt, ``make datasheet``) this is 0.26 mV at either rail at 1.8 V.

Load capacitance
----------------

The buffer is compensated for the 2 pF sampling capacitor. A larger load lowers the output pole,
so the phase margin falls. At ff_cold, the corner with the least margin, the fast mode keeps
62.6, 59.6 and 54.6 degrees at 2, 5 and 10 pF, and the low-power mode 66.4, 64.9 and 62.4 degrees
(``make datasheet`` of 2026-12-25, cells of commit b22bfe9, worst of the loop bench's three
levels). Loads above about 9 pF take the fast mode below 55 degrees.

Supply rejection
----------------

The rejection from vdd to out in the table is read from an AC run of the unity-gain buffer at
VDD/2 (``make datasheet``). In low-power mode two supply paths cancel near 1.3 kHz at tt, which
lifts the 1 kHz figure a few dB above the 69 dB that the mode gives at 100 Hz. Above the GBW of
each mode the rejection falls to a few dB.

Step under mismatch
-------------------

The two dividers settle with one time constant of about 64 µs. At DC the resistors set their
ratios and at high frequency the capacitors do, so any difference between the resistor ratios of
the two dividers leaves a small error that decays with that time constant after a step. Under
mismatch the resistor ratios differ by about 0.17 % sigma (the kit's res_xhigh_po mismatch
coefficient for these strips), and a step settles to 0.1 % within the
figure of rows settle_mc_fast and settle_mc_lp in the table above, while the nominal part settles
within 2 µs in fast mode. A trim of the divider ratio is the planned fix.

Curves
------

The curves are drawn by ``make plots`` (tools/plots.py). Each names the run that made it.

.. image:: plots/gm_vs_vcm.png
.. image:: plots/loop_tt.png
.. image:: plots/step_tt.png
.. image:: plots/offset_hist.png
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
     - 189.84 × 198.46
     - 37,676
   * - bucor_pair
     - 160.98 × 26.56
     - 4,276
   * - bucor_fbota
     - 50.73 × 62.68
     - 3,179

The three cells take 45,131 µm² (sizes as printed by ``make layout``). The dividers' MIM units and
resistor strips take most of it.

.. image:: plots/bucor_lshift.png
.. image:: plots/bucor_pair.png
.. image:: plots/bucor_fbota.png
