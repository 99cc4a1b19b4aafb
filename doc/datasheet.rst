BUCOR datasheet
===============

BUCOR is a rail-to-rail unity-gain buffer for SKY130 (sky130A) that drives the 2 pF sampling
capacitor of an on-die telemetry ADC. It reads supply droop and thermal diodes anywhere from 0 V
to VDD, draws about 21 µA in its always-on low-power mode and about 82 µA in its fast mode, and
comes with a small mode controller in RTL that switches it to the fast mode for burst sampling.

The input pair sees both inputs through PMOS source followers whose floating gates sit on
compensated capacitive dividers, fg = vin/3 + 2·vfb/3. A feedback OTA holds the pair's common
source at that of a replica, so the input-stage gm changes by less than 0.01 % from 0 V to VDD.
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
of the fast mode's current, at a GBW near 1 MHz. The fast mode raises every bias current by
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

.. end of characteristics

Input resistance and source resistance
--------------------------------------

The dividers tie inp to vfb through their resistor chains, so the input is resistive at DC. The
input resistance in the table is the slope of the input current between 0.1 V and VDD − 0.1 V.
The input current is zero where vin equals the level of vfb that the loop sets, near 0.42·VDD,
so a source resistance Rs adds an error of Rs·(vin − 0.42·VDD)/Rin. With Rin = 40 MΩ and
Rs = 10 kΩ this is 0.26 mV at either rail at 1.8 V.

Step under mismatch
-------------------

The two dividers settle with one time constant of about 64 µs. At DC the resistors set their
ratios and at high frequency the capacitors do, so any difference between the resistor ratios of
the two dividers leaves a small error that decays with that time constant after a step. Under
mismatch the resistor ratios differ by about 0.17 % sigma, and a step settles to 0.1 % within the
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
