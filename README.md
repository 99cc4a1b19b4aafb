# BUCOR

BUCOR is a microwatt rail-to-rail unity-gain buffer for SKY130 (sky130A). It drives the sampling
capacitor of an on-die telemetry ADC that reads supply droop and thermal diodes anywhere between
the rails. A single nfet_01v8 input pair sees both inputs through PMOS source followers whose
floating gates sit on compensated capacitive dividers, fg = vin/3 + 2·vfb/3. A feedback OTA
compares the pair's common source with that of a replica pair and drives vfb, so the floating
gates stay at 0.42·VDD and the input-stage gm stays flat from 0 V to VDD. A folded cascode and a
class-AB output stage follow. The technique is that of "A Rail-to-Rail Amplifier Input Stage With
±0.35% gm Fluctuation" (IEEE Transactions on Circuits and Systems I, vol. 52, no. 2, February 2005),
Sections III and IV.

```
 inp ─►┌──────────────┐ gp ┌──────────────┐ dp ┌──────────┐ pg ┌───────────┐
       │ bucor_lshift │───►│  bucor_pair  │───►│ bucor_fc │───►│ bucor_out │──┬──► out
 inn ─►│ 2 PMOS SF,   │ gn │ M1 M2, tail, │ dn │ folded   │ ng │ class AB  │  │   2 pF
       │ C‖R dividers │───►│ replica      │───►│ cascode  │───►│ output    │  │
       └──────▲───────┘    └───┬──────┬───┘    └────▲─────┘    └───────────┘  │
              │ vfb            │ vcs  │ vcs_ref     └────────── Cc ───────────┘
              │         ┌──────▼──────▼─────┐
              └─────────┤    bucor_fbota    │
                        └───────────────────┘
 ibias, fast ─► bucor_bias ─► one bias current into each block
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V, 0 °C to 100 °C |
| inp | in | signal, 0 V to VDD |
| inn | in | tied to out by the user |
| out | out | drives the 2 pF sampling capacitor |
| fast | in | 1 selects the fast mode, CMOS levels |
| ibias | in | 1 µA sourced into the pin from a reference, 0.95 µA to 1.2 µA |
| ratio5 … ratio0 | in | ratio trim word, static CMOS levels, code 32 untrimmed |
| cap4 … cap0 | in | capacitor trim word, static CMOS levels, code 16 untrimmed |
| offset_fast6 … offset_fast0 | in | offset trim word of the fast mode, static CMOS levels, code 64 untrimmed |
| offset_lp6 … offset_lp0 | in | offset trim word of the low-power mode, static CMOS levels, code 64 untrimmed |

The input is resistive at DC: 60 MΩ to vfb, which is the same as 40 MΩ to 0.42·VDD, so the input
current is at most 26 nA at 1.8 V. A source resistance Rs adds an error of Rs·(vin − 0.42·VDD)/40 MΩ,
0.26 mV at either rail for 10 kΩ. The slope of the input current between 0.1 V and VDD − 0.1 V gives
40 MΩ at tt and 33.9 MΩ to 46.1 MΩ at the other corners, the least on the fast corners with low
passives (`signoff sim sweeps/datasheet.toml psrr --at fast=0,1`, the input-resistance half of
`make datasheet`, of 2026-12-26 on commit d43e5af, extracted core).

The rows are judged at 1 µA of ibias. Every locked row of the loop and step benches, with the output
between 0.2 V and VDD − 0.2 V and the steps from a 1 kΩ source, also holds at 0.95 µA and at 1.2 µA
at all five corners (`signoff sim signoff/bucor.toml loop step --at ibias=0.95e-6,1.2e-6` of
2026-12-26 on the netlists of commit 96f35ce, extracted core with the other blocks as schematics).
The low end is set by the fast-mode GBW at ss_hot, 3.29 MHz at 0.95 µA, and the phase margin is
least at ff_cold and 1.2 µA, 60.3 degrees. The gmloop and track benches were last run at those
currents before the local loops were damped.

## Cells

One block a file in cells/, each a hand-written subcircuit with the reason for each size beside
the device. cells/bucor.spice wires them as bucor_open, with the gm loop brought out as vfb_ota and
vfb_ls, and as bucor, with both on one net.

| Cell | Holds |
|---|---|
| bucor_bias | ibias mirror, mode fingers switched at their gates, mode inverter, 0.5 µA for the offset trim in both modes, the output stage's current at 8:1 between the modes |
| bucor_lshift | two pfet_01v8_lvt followers (200/2) and the replica follower (50/2) in one array, their current sources (16 × 4/4 each), dividers of 0.75 pF MIM units and 10 MΩ res_xhigh_po strips, ratio and capacitor trims |
| bucor_pair | nfet_01v8 pair (25/2) and replica device (12.5/2), tail 12 µA or 2.4 µA, replica tail at a quarter, vref divider, offset trim with its word select |
| bucor_fbota | three-mirror OTA with lvt PMOS inputs, low-voltage cascoded mirrors and a 3 pF load on vfb |
| bucor_fc | folded cascode (top sources 4/4), standard-Vt PMOS cascodes and lvt NMOS cascodes in weak inversion, their gates held by 0.5 pF MIMs, an NMOS mirror of 12/1.5 over 16.6 kΩ of res_high_po, Cc of 0.85 pF into dp and 0.30 pF into ns1 |
| bucor_out | lvt output devices (PMOS 16.8/1.5, NMOS 14/0.5), floating class-AB pair and its two translinear stacks |

## Trim

A die carries mismatch, and its output error at DC is a straight line in the input,
e(vin) = Vos0 + 1.5·δR·(vin − 0.42·VDD), where δR is the relative difference between the resistor
ratios of the two dividers and Vos0 is everything behind them. Right after a step the capacitor
ratios rule instead, so a difference δC between them leaves a tail that decays with the 64 µs
divider time constant. Three trims take a die back to the nominal part. Each word is a static
CMOS input, for fuses or registers of the SoC, and the code at mid-range is the untrimmed part, at
which every locked row is measured.

| Word | Bits | Acts on | Step | Range | Untrimmed code |
|---|---|---|---|---|---|
| ratio | 6 | binary res_xhigh_po strips in series with the vfb arm of the inp divider, at its vfb end | 10 kΩ, a slope of 0.49 mV/V at the output | ±16 mV/V | 32 |
| cap | 5 | a unit MIM bank behind a 17 fF MIM on the inp floating gate, each unit switched by its bottom plate between inp and vfb | 0.5 fF, 0.035 % of the capacitive ratio | ±0.55 % | 16 |
| offset_fast, offset_lp | 7 each | a current set by ibias through a 17.5 kΩ strip between each follower and its pair gate, one word for each mode, selected by fast | 0.42 mV at the input | ±27 mV | 64 |

The inn divider and the gn side carry the same strips, MIMs, switches and current units held at
mid-range, so both sides stay alike. No switch junction sits on a floating gate, the node between
the small MIM and its bank carries MIM plates alone, and no trim adds a device at dp or ns1. The
offset correction is a voltage from ibias and poly alone, so it keeps its value at the input over
temperature and supply as long as ibias comes from a voltage across a resistor of the same kind.
Every unit of the offset current enters the same follower whichever way it is steered, so the
follower current does not move with the code. The steps and ranges are from the trim benches at
tt in the CI run of commit 96f35ce (trim_ratio, trim_cap, trim_offset), the same as before the
local loops were damped. The ranges cover more than 4 σ of the spread of the untrimmed
samples, and no code of the search comes within 12 steps of either end.

### Test procedure

The codes are found as a production test would, with the telemetry ADC reading a reference directly
and through the buffer, at 27 °C and 1.8 V on the die's own process and mismatch:

1. With every word at mid-range, read out − inp at 0.1 V and at 1.7 V. The slope gives the ratio
   code, 32 − round(slope / 0.49 mV/V).
2. Step the input from 0.1 V to 1.5 V and read the output 10 µs after the edge against its value
   400 µs later. The difference gives the capacitor code, 16 − round(tail / 0.7 mV).
3. At 0.9 V in each mode, read out − inp. It gives that mode's offset word,
   64 − round(error / 0.42 mV).
4. Check the offset once, and move the word by the rounded residue if that exceeds 0.6 of a step.

The codes then hold at every supply and temperature. The offset bench runs this search in every
one of its 300 runs before it measures the trimmed levels at the corner (benches/offset.sp). The
search is a transient of its own at 27 °C and 1.8 V (ngspice's `option temp` and the supply
parameter), and the dwells a second transient at the corner, on the same mismatch draw, so the
drift from 27 °C to either end of the temperature range is part of every trimmed figure.

### Budget

The trimmed offset must stay within 2 mV at every level, corner and mode. We set the steps from
this budget:

| Term | Allowance | Source |
|---|---|---|
| ratio quantisation | 0.26 mV | half a step of 0.49 mV/V at 1.05 V from 0.42·VDD (ff, level 1) |
| offset quantisation and check | 0.25 mV | 0.6 of a 0.42 mV step |
| modes | 0 | one offset word for each mode, found in that mode |
| drift from 27 °C to 0 °C and 100 °C, and supply | 1.2 mV | measured, codes held at every corner |
| dwell settling | 0.1 mV | 300 µs dwells, four divider time constants at ss_cold |
| total | 1.81 mV | |

### Trimmed part

The offset bench measures every mismatch sample untrimmed at the corner, runs the search at 27 °C
and 1.8 V on that sample, and measures it again with the codes held at the corner, together with
the spec's step from a 1 kΩ source. The table gives the worst of each over the 30 samples. The rows
offset_trimmed, settle_mc_fast, settle_mc_lp and trim_codes_inside judge these figures.

<!-- trim: written by tools/results.py, do not edit by hand -->

Worst over 30 samples and the five levels at each corner and mode. Run: `signoff run signoff/bucor.toml` of 2026-12-26 on commit 1b29198.

| Corner | Mode | Before trim, 3σ (mV) | Codes held, worst (mV) | Sample | Step under mismatch, worst (µs) | Sample |
|---|---|---|---|---|---|---|
| tt | fast | 15.9 | 0.63 | 29 | 0.86 | 16 |
| tt | low power | 17.5 | 0.84 | 29 | 2.58 | 6 |
| ss_cold | fast | 15.5 | 1.43 | 29 | 1.73 | 1 |
| ss_cold | low power | 17.3 | 1.30 | 29 | 3.33 | 14 |
| ss_hot | fast | 15.4 | 0.68 | 29 | 1.16 | 18 |
| ss_hot | low power | 16.4 | 0.50 | 30 | 3.16 | 16 |
| ff_cold | fast | 16.3 | 0.53 | 6 | 0.75 | 16 |
| ff_cold | low power | 18.6 | 0.49 | 15 | 2.09 | 16 |
| ff_hot | fast | 16.3 | 0.41 | 25 | 0.76 | 18 |
| ff_hot | low power | 18.0 | 0.45 | 1 | 2.25 | 26 |

<!-- end of trim -->

![offset against code](doc/plots/offset_code.png)
![offset before and after trim](doc/plots/offset_hist.png)
![step under mismatch with the codes held](doc/plots/step_trimmed.png)

## Layout

The core is drawn by layout/draw_core.py (`make layout`, KLayout's Python module) on the kit's
layers, with explicit placement and straight wires, and written to build/gds. Each drawn cell has a
configuration of its own (signoff/bucor_lshift.toml, signoff/bucor_pair.toml, signoff/bucor_fbota.toml)
with DRC in the kit's KLayout deck and Magic's full rules, LVS, extraction and one row on the cell
alone. signoff/bucor.toml simulates the three cells from their extracted netlists.
bucor_fc, bucor_out and bucor_bias stay schematics with estimated wire loads.

| Cell | Size (µm) | Area (µm²) | Matching |
|---|---|---|---|
| bucor_lshift | 334.44 × 200.06 | 66,908 | MIM units in two rows of eight, every group common-centroid with dummies; 14 serpentine strips, one a 10 MΩ strip, both dividers interleaved with dummies; followers and replica follower as P N R N P; both follower sources and the bias diode in one row of 4/4 units, interleaved in pairs and mirrored about its middle; the two trim columns drawn as mirror images on either side of the MIM array |
| bucor_pair | 160.98 × 142.86 | 22,997 | pair and replica device as D M1 M2 R M2 M1 D in a ring of substrate taps; tail and replica-tail units interleaved on one centroid; offset trim strips and bypass MIMs mirrored about the pair axis, current units in rows of sixteen with dummies, each weight of both sides in one pair of rows |
| bucor_fbota | 50.73 × 62.68 | 3,179 | input pair as D AABBBBAA D; mirror rows of equal fingers |

The core takes 93,084 µm² in all (sizes as printed by `make layout`). The two floating gates
carry 321.41 fF and 321.37 fF of extracted wiring capacitance (the sum of the capacitors on each
gate in the netlist of `signoff extract signoff/bucor_lshift.toml bucor_lshift`). What matters for the step is that
the two dividers keep equal capacitive ratios, because at DC the resistors set both ratios exactly
and any capacitive difference settles with the 64 µs divider time constant. The wiring of the two
floating gates and of the strip junctions is therefore shielded and balanced net by net, which
leaves 4·10⁻⁵ of the input on fgp − fgn at 20 kHz (a simulation of the extracted cell alone with
both inputs driven and vfb at minus half of them, run before the trims were drawn). The two trim
columns are mirror images, and with the codes held a step under mismatch settles within the rows
settle_mc_fast and settle_mc_lp.

![bucor_lshift](doc/plots/bucor_lshift.png)
![bucor_pair](doc/plots/bucor_pair.png)
![bucor_fbota](doc/plots/bucor_fbota.png)

## Results

Every bench of the whole buffer drives inp through a 1 kΩ source, loads out with 2 pF and
sources 1 µA into ibias where its row names no other value. Three groups of rows hold only under
the conditions of their bench:

| Rows | Condition of the figures |
|---|---|
| gbw_fast, gbw_lp, pm_fast, pm_lp, gain_fast, gain_lp | The input, and with it the output, is held at five levels evenly spaced from 0.2 V to VDD − 0.2 V, and the worst level is given. Within 0.2 V of either rail the output stage loses gain, and the GBW and phase margin are lower than these figures; no bench measures them there. The output range of 0.1 V to VDD − 0.1 V is that of the tracking rows main_tt and main. |
| settle_fast, settle_lp, settle_fall_fast, settle_fall_lp, settle_mc_fast, settle_mc_lp | The input steps between 0.1 V and 1.5 V in 10 ns from a 1 kΩ source, and the output has settled once it stays within 0.1 % of its 1.4 V step about its final value. A larger source resistance lengthens the step; no bench runs another. |
| startup_gmloop, startup_out | The supply and the ibias current ramp together from 0 in 100 µs, and the errors are read 500 µs after the end of the ramp, with the input at 0.1 V, VDD/2 and VDD − 0.1 V. After power-up the output approaches its DC accuracy with the dividers' time constant, about 64 µs at nominal passives, so a reading taken sooner after the ramp carries a larger error. |

<!-- results: written by tools/results.py, do not edit by hand -->

Worst figure of each row at each corner, over both modes and every level and sample that the row sets. Run: `signoff run signoff/bucor.toml` of 2026-12-26 on commit 1b29198. Netlists: bucor_fbota, bucor_lshift, bucor_pair from their extracted layouts, the other blocks from schematics with estimated wire loads.

| Row | Unit | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|---|---|---|
| main_tt | mV | ≤ 10 | 3.35 |  |  |  |  | extracted core | met |
| main | mV | ≤ 10 | 3.35 | 3.09 | 3.69 | 3.37 | 4.07 | extracted core | met |
| main_burst | mV | ≤ 2 | 0.968 | 0.741 | 0.968 | 1.22 | 1.53 | extracted core | met |
| gm_var_fast | % | ≤ 3 | 0.00539 | 0.136 | 0.00888 | 0.0113 | 0.00971 | extracted core | met |
| gbw_fast | MHz | ≥ 3 | 4.47 | 4.25 | 3.43 | 5.3 | 4.23 | extracted core | met |
| gbw_lp | MHz | ≥ 0.6 | 1.16 | 1.07 | 0.873 | 1.41 | 1.12 | extracted core | met |
| pm_fast | deg | ≥ 55 | 64 | 65.2 | 67.6 | 60.9 | 62.7 | extracted core | met |
| pm_lp | deg | ≥ 55 | 69 | 68.6 | 73 | 66.2 | 70.5 | extracted core | met |
| gain_fast | dB | ≥ 66 | 83.4 | 87.9 | 80.4 | 82.4 | 73.2 | extracted core | met |
| gain_lp | dB | ≥ 66 | 83.6 | 84.3 | 83 | 82.3 | 71.9 | extracted core | met |
| gmloop_pm_fast | deg | ≥ 55 | 76.3 | 77.8 | 77.5 | 74.8 | 75.3 | extracted core | met |
| gmloop_pm_lp | deg | ≥ 55 | 77.2 | 79.3 | 78.2 | 75.6 | 75 | extracted core | met |
| settle_fast | us | ≤ 2 | 0.717 | 1.33 | 0.803 | 0.629 | 0.63 | extracted core | met |
| settle_lp | us | ≤ 10 | 2.31 | 2.87 | 2.9 | 1.54 | 1.55 | extracted core | met |
| offset_l0 | mV | ≥ -20 and ≤ 20 | 16.3 | 16.1 | 15.7 | 17.1 | 16.9 | extracted core | met |
| offset_l25 | mV | ≥ -20 and ≤ 20 | 15.6 | 15.7 | 15.1 | 16.3 | 16 | extracted core | met |
| offset_l50 | mV | ≥ -20 and ≤ 20 | 15.6 | 15.7 | 15 | 16.3 | 15.9 | extracted core | met |
| offset_l75 | mV | ≥ -20 and ≤ 20 | 16.3 | 16.2 | 15.4 | 17.1 | 16.6 | extracted core | met |
| offset_l100 | mV | ≥ -20 and ≤ 20 | 17.5 | 17.3 | 16.4 | 18.6 | 18 | extracted core | met |
| idd_fast | uA | ≤ 120 | 87.7 |  |  |  |  | extracted core | met |
| idd_lp | uA | ≤ 25 | 21.7 |  |  |  |  | extracted core | met |
| startup_gmloop | mV | ≤ 10 | 1.15 | 0.867 | 1 | 1.42 | 1.66 | extracted core | met |
| startup_out | mV | ≤ 10 | 0.762 | 0.609 | 0.599 | 1.09 | 1.22 | extracted core | met |
| model_gbw | % | ≤ 10 | 7.05 | 7.67 | 5.94 | 7.6 | 6.03 | model, extracted blocks | met |
| thd | dB | ≤ -60 | -95.4 |  |  |  |  | model, extracted blocks | met (stretch) |
| noise | nV/rtHz | ≤ 150 | 170 | 157 | 193 | 166 | 204 | extracted core | missed (stretch) |
| logic_bench |  | ≤ 0 | 0 |  |  |  |  | RTL | met |
| logic_reset |  | ≤ 0 | 0 |  |  |  |  | RTL | met |
| flow_violations |  | ≤ 0 | 0 |  |  |  |  | routed netlist | met |
| flow_setup | ns | ≥ 0 | 37.9 |  |  |  |  | routed netlist | met |
| flow_hold | ns | ≥ 0 | 0.198 |  |  |  |  | routed netlist | met |
| settle_fall_fast | us | ≤ 2 | 0.933 | 1.11 | 1.33 | 0.756 | 0.974 | extracted core | met |
| settle_fall_lp | us | ≤ 10 | 2.7 | 3.44 | 3.44 | 2.09 | 2.19 | extracted core | met |
| settle_mc_fast | us | ≤ 2 | 0.861 | 1.73 | 1.16 | 0.748 | 0.764 | extracted core | met |
| settle_mc_lp | us | ≤ 10 | 2.58 | 3.33 | 3.16 | 2.09 | 2.25 | extracted core | met |
| mode_to_fast | us | ≤ 2 | 1.13 | 1.24 | 1.47 | 0.746 | 1.13 | extracted core | met (stretch) |
| mode_to_lp | us | ≤ 10 | 1.7 | 1.82 | 2.34 | 1.39 | 1.9 | extracted core | met (stretch) |
| offset_trimmed | mV | ≤ 2 | 0.842 | 1.43 | 0.678 | 0.534 | 0.447 | extracted core | met |
| trim_codes_inside |  | ≥ 1 | 12 | 12 | 12 | 12 | 12 | extracted core | met |
| trim_ratio_steps |  | ≤ 0.5 | 0.0825 |  |  |  |  | extracted core | met |
| trim_cap_steps |  | ≤ 0.5 | 0.0597 |  |  |  |  | extracted core | met |
| trim_offset_steps |  | ≤ 0.5 | 0.0654 |  |  |  |  | extracted core | met |
| local_damping_fast |  | ≥ 0.4 | 0.471 | 0.486 | 0.461 | 0.47 | 0.46 | extracted core | met |
| local_damping_lp |  | ≥ 0.4 | 0.474 | 0.503 | 0.455 | 0.482 | 0.447 | extracted core | met |
| local_stable_fast |  | ≥ 0.1 | 0.471 | 0.486 | 0.461 | 0.47 | 0.46 | extracted core | met |
| local_stable_lp |  | ≥ 0.1 | 0.474 | 0.503 | 0.455 | 0.482 | 0.447 | extracted core | met |

Own row of each drawn cell, from the last `signoff run` of its own configuration on the extracted layout (corners tt, ss_cold and ff_hot of that configuration).

| Cell | Row | Unit | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| bucor_fbota | ota_gain | dB | ≥ 60 | 66.6 | 68 | 64.4 | met |
| bucor_lshift | lshift_gain |  | ≥ 0.32 and ≤ 0.34 | 0.334 | 0.334 | 0.334 | met |
| bucor_pair | pair_track | mV | ≥ -2 and ≤ 2 | -0.829 | -0.809 | -0.922 | met |

<!-- end of results -->

The supply current counts the 1 µA reference. The crossings of the specification's ranges that
the corners leave out (slow and cold with low passives, fast and hot with high passives, fast and
hot at 1.62 V) are run outside CI by `make crossings` on the extracted core and recorded in
doc/crossings.rst. Every figure there meets its row.

The main curves, drawn by `make plots` (tools/plots.py) from the same run:

![gm against common mode](doc/plots/gm_vs_vcm.png)
![loop gain at tt](doc/plots/loop_tt.png)
![step at tt](doc/plots/step_tt.png)

No row is pending. The untrimmed offset rows (offset_l0 to offset_l100) are met with 18.6 mV at
worst (ff_cold, level 1, low power: mean 1.60 mV, σ 5.68 mV, CI run of commit 1b29198, extracted
core), above the design target of 16 mV.
σ fell from 6.1 mV to 5.7 mV at most with the follower sources and the folded cascode's top sources
and mirror enlarged, but the low-power mean grew (failure notes, untrimmed offset). With an earlier
netlist of the same layout, whose devices drew other mismatch values, the offset reached -22.9 mV
(doc/failures.rst). The trims add little to it. The offset bench's
dwells and search (benches/offset.sp) run in steps of up to 5 µs, and a record that leaves the
rails is run once more with 0.2 µs steps, which no run of the CI run above needed.

The untrimmed offset splits by block as below, from `make offset-shares` of 2026-12-26 on the
netlists of commit 8fd45bd (tt, 30 samples in each mode, σ from the lowest to the highest of the
five levels, and the mean of the whole at its largest).

| Mismatch in | σ, fast (mV) | σ, low power (mV) |
|---|---|---|
| bucor_lshift | 3.04 to 3.82 | 2.92 to 3.67 |
| bucor_pair | 2.47 | 2.55 |
| bucor_fc | 1.77 | 2.73 |
| bucor_bias, bucor_fbota, bucor_out | under 0.07 | under 0.07 |
| every block | 4.66 to 5.12, mean up to +0.51 | 4.88 to 5.42, mean up to +1.23 |

The share of bucor_lshift is least at mid-scale and grows towards either end, where the divider
ratios add theirs. Each sample's deviation from the mean is the sum of its single-block deviations
within 0.05 mV rms in the fast mode and 0.18 mV in low power, and the root-sum-square of the
blocks' σ is 0.92 to 1.01 of the whole. The kit draws every device's mismatch in the order of the
netlist, so a device added in one leaf gives every leaf after it other draws. A block's σ from 30
samples has a standard error near 13 %, and shares from runs on different netlists differ by that
much without any change in the block. The cuts, each recorded in the failure notes, were:

- bucor_lshift, the largest: the follower current sources at four times the area (16 × 4/4
  each), which took its share from 3.51 to 3.90 mV to 2.25 to 3.03 mV in the fast mode on the same
  draws (netlists of commit dd4afcd).
- bucor_fc: the top sources at L = 4 µm and the NMOS mirror over 16.6 kΩ, which took its share
  from 2.87 mV to 1.77 mV in the fast mode. In low power the resistor drops only 20 mV and the
  share stays near 2.7 mV, set by the top sources in weak inversion.

The offset trim's strip and its bypass MIM put a doublet near 2.8 MHz in front of each pair gate.
Above it the gate follows its follower through the MIM divided by the gate's own 0.3 pF, which
costs up to 9 % of gm at the crossover, and the model carries the doublet through its swept gm
block. With the local loops damped, gbw_fast at ss_hot is 3.43 MHz and pm_fast at ff_cold 60.9
degrees (CI run of commit 1b29198, extracted core), against 3.05 MHz and 57.9 degrees before.

Every operating point of every bench comes from ngspice's transient op, a 1 ms transient from
power-on in 2 µs steps (`[spice] init` of each configuration, 2 ms in the cells' own
configurations and the sweeps). Newton, gmin and source stepping
each left the physical branch of the kit's res_xhigh_po in a few of the 1,500 offset runs, with
strips at 27 kV (doc/failures.rst). No bench holds a nodeset.

An operating point costs far more per buffer when a deck holds several buffers: 3 s for one
buffer, 15 s for three and 41 s for five (the loop deck at tt, ngspice's rusage, 2026-12-26, with
other runs on the machine). The loop, gmloop and start-up benches therefore run one buffer level
after level and write each level's files of their own, and `bucor.post` takes the number of levels
with `--levels`. The burst and mode-switch benches keep their three buffers in one deck, because
the buffers share the fast net, and the local bench keeps its three, each with a fast pin of its
own. All three factor with KLU, which gave the same figures to five digits at tt and ff_cold.

The local loops that neither Tian probe breaks (Cc into the cascode sources around the output
stage, and the floating class-AB control) are shown by the local bench: a small AC current into
out, dp, ns1, pg and ng at three input levels, at the lowest stated ibias of 0.95 µA, gives the
damping ratio of every pole pair. The least damping is 0.460 in the fast mode and 0.447 in low
power, both at ff_hot, near 30 MHz and 9 MHz (CI run of commit 1b29198, extracted core with the
other blocks as schematics) (rows local_damping_fast and local_damping_lp, at least
0.4). The cascode gates are held by 0.5 pF MIMs, so the cascodes keep their gm up to the ring
frequency, the NMOS cascodes run in weak inversion over a mirror degenerated by res_high_po, and Cc
is split 0.85 pF into dp and 0.30 pF into ns1. bucor_fc gives the hand figures of ωs and ωL beside
its devices, and the failure notes the fourteen attempts.

### Supply current by block

The supply bench feeds each leaf from vdd through an ammeter of its own, on a copy of bucor whose
leaves have their supply pins brought out (build/supply/bucor_metered.spice, written from
cells/bucor.spice by `make netlists`). Its post fails unless that copy follows cells/bucor.spice
and the blocks add up to idd_ua within 0.1 µA. A current counts in the block that draws it from
vdd. The 1 µA reference is drawn behind the ammeter of bucor_bias and counts there, as in the
budget. The currents that bucor_bias sinks for the other blocks, the offset trim's 0.5 µA among
them, count in the block that takes them. The pair's tail flows from the top sources of bucor_fc,
so it counts in bucor_fc, while the budget of the architecture notes (BUCOR architecture, "Current,
GBW and gain") puts it in bucor_pair. `make results` writes the table from the last sign-off run.

<!-- supply: written by tools/supply_table.py, do not edit by hand -->

At tt and 1.8 V, averaged over the settled window of the supply bench. Run: `signoff run signoff/bucor.toml` of 2026-12-26 on commit 1b29198.

| Block | Fast (µA) | Low power (µA) | Budget, fast / low power (µA) |
|---|---|---|---|
| bucor_bias | 5.57 | 1.93 | 5 / 3 |
| bucor_lshift | 9.13 | 1.88 | 8 / 1.6 |
| bucor_pair | 7.96 | 3.95 | 15.5 / 3.5 |
| bucor_fbota | 12.8 | 5.19 | 6 / 1.5 |
| bucor_fc | 27.9 | 5.53 | 12 / 2.4 |
| bucor_out | 24.4 | 3.20 | 24 / 5 |
| total (idd_ua) | 87.7 | 21.7 | 70.5 / 17 |

<!-- end of supply -->

In low power the buffer must stay within 22.5 µA less the 0.2 µA kept for a bias-good detector.
The cut that reaches it is in the output stage: its stacks run 8:1 between the modes (2 µA and
0.25 µA), which puts the low-power quiescent current near 2 µA and takes bucor_out from 5.5 µA to
3.2 µA (the table above, against the supply bench at tt of commit 66523db, schematic bucor_out). It put the low-power gain at ff_hot and VDD − 0.2 V at risk, because the output PMOS
then leaves less Vsg for the top source and cascode under pg, and the output PMOS at L = 1.5 µm
restores it (failure notes, local loops). The cuts still open, with the rows each one risks:

| Cut | Saves in low power | Risks |
|---|---|---|
| offset trim's current line at a lower unit current (2.73 µA in both modes now) | about 1.1 µA at half the unit current (286 units of 7.8 nA) | noise at 100 kHz, because the same 0.42 mV step then needs a longer strip |
| bucor_fbota's low-power current (5.2 µA against 1.5 µA budgeted) | a few µA | settle_lp and settle_fall_lp at ss_cold, the 49 µs tail that raised it |
| the extra branches of the bias chains of bucor_fc and bucor_out | at most 0.8 µA | the cascode and stack bias at the corners |

## Mode controller

bucor_ctrl (logic/bucor_ctrl.sv) drives fast from the ADC's burst requests on the ADC clock
(50 ns). It synchronises burst_req in two stages, raises fast, and raises ready FAST_CYCLES = 44
clocks later. When the request falls it drops ready a cycle ahead of fast and raises it again
LP_CYCLES = 71 clocks after fast has fallen, and after reset too. ready therefore means that the
buffer has settled in the mode that fast shows, and the ADC takes burst samples only with fast and
ready both high. Both counts are the worst figures of the modeswitch bench with 50 % margin, 1.465 µs
and 2.345 µs at ss_hot (clean-clone CI run of commit 96f35ce, extracted core). They were 24 and 55 before the local loops were damped, and the
failure notes give the cause. logic/README.md gives its ports, its testbench and its flow.

| Bench | What it does |
|---|---|
| logic | Icarus testbench around a model of the buffer's settling, every output checked cycle by cycle against a reference model, and a reset test that counts unknown outputs |
| flow | the stock OpenROAD flow on sky130hd (logic/flow), then OpenSTA at the slow and fast corners with a 5 % derate |
| burst | the transistor buffer at three input levels and bucor_ctrl in one ngspice run through d_cosim, fast through a sky130_fd_sc_hd buffer |

## Model

bucor/model.py is the model of errors and noise: input gm against common mode, offset, finite
gain, slewing, HD2 and HD3, and noise. The bench `model` (bucor/model_bench.py) runs its blocks at
each corner on the same netlists as the other benches (the input stage into bucor_fc with pg and
ng held at three common-mode levels and swept to 30 MHz at mid-supply, the second stage, the MIM
capacitors of the netlist), builds the model from them, and compares the model's GBW with a
transistor Tian run at VDD/2 in fast mode. The swept gm carries the doublet of the offset trim's
strip and bypass MIM near 2.8 MHz, which lowers the gm at the crossover by up to 9 %.
Nothing is typed in or kept between runs.

The one-third weighting of the dividers lowers HD2 by 9.3 dB and HD3 by 18.9 dB against the same
pair driven directly, near 20·log10 3 and 40·log10 3 (model bench at tt in the CI run of commit
b22bfe9). The model's THD of a 1.4 Vpp 1 kHz tone at 1.8 V, −95.4 dB at tt in the CI run of commit
96f35ce (−98.4 dB before the local loops were damped), comes from the pair's curve and the second stage's gain at three output levels, over 64
coherent periods. `make thd` runs the same tone through the transistor buffer (benches/thd.sp, a
2 ms settle and 16 coherent periods in 100 ns steps at a reltol of 1e-6, extracted core) and takes
its spectrum with the model's own functions. It gives −116.0 dB in fast mode (HD2 −120.1 dB, HD3
−119.6 dB) and −112.7 dB in low power (HD2 −117.2 dB, HD3 −115.8 dB), with the source at −169 dB
(`make thd` of 2026-12-25 on commit 099de0a, about 30 minutes of one core a mode), against the
model's −98.4 dB on that design. `make thd` has not been run since the local loops were damped.
The transistor run holds the voltage coefficients of the divider strips that the model leaves out,
so the model's figure is not a lower bound on the distortion: it was about 15 dB pessimistic. Where the model
overstates it has not been traced; its second stage's gain rests on three output levels only.

The planted halved Cc moves the model with the transistors. At tt the model gave 4.45 MHz and the
loop 4.37 MHz on the design of commit 23c7eca, and 8.21 MHz and 7.65 MHz with the patch (runs of
`signoff sim signoff/bucor.toml model --corner tt` on the design and on a patched copy). On the
present design the model gives 4.24 MHz and the loop 4.56 MHz at tt (CI run of commit 96f35ce), and
7.01 MHz and 7.92 MHz with the patch (`signoff sim signoff/bucor.toml model --corner tt` of
2026-12-26 on a patched copy of commit 1b29198).

## Datasheet

doc/datasheet.rst gives the pins, modes and controller timing, the electrical characteristics from
the same run as the table above, and the main curves. `make datasheet` runs what no row judges
(supply rejection, input resistance, phase margin against load, sweeps/datasheet.toml), and
`make results plots` writes the tables and curves.

## Sign-off

The project needs `signoff`, the sign-off tool of this machine, with ngspice, Icarus Verilog,
Yosys, OpenROAD with its flow scripts at $FLOW_HOME, and the sky130A kit under $PDK_ROOT. Only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
signoff/pending.

On a fresh machine, the main bench at typical in both modes:

    make setup && make bench BENCH=track CORNER=tt

The tests and the whole sign-off, as CI runs them:

    bash .ci/run

`make test` runs the unit tests alone (`python3 -m pytest -q tests`). `make results` rewrites the
tables above and the datasheet's characteristics from the last sign-off run.

`make offset-shares` runs the untrimmed offset at tt outside CI, with mismatch in one leaf at a time
and then in all six (tools/offset_shares.py, sweeps/shares.toml and the short deck
benches/offset_untrimmed.sp). Each case is a build copy of the leaves' netlists in which a
`.param MC_MM_SWITCH=0` inside every other leaf holds that leaf's devices at nominal. The kit's
models still make their draws there, so each block keeps the values it has with mismatch
everywhere. Its 420 runs took 1,177 s on 2 cores of this machine, and a failed run fails the
target.

The last whole CI run (`bash .ci/run` in a clean clone beside the shared folder, with an empty HOME,
commit e624c43) took 1,480 s on 8 cores, within the 30 minutes aimed at, of which the spec check of
signoff/bucor.toml took 1,320 s and its planted faults 109 s. Its runs took 10,457 core-seconds, the
sum over every run folder that `.ci/run` prints (tools/run_times.py), under the 12,000 allowed, so a
2-core machine needs about 87 minutes. A machine 15 % slower would need about 12,030 core-seconds,
over the 12,000: the run leaves 14.8 % of room, not 15 %. It gave the same figure in every row as the
run of commit 1b29198, on the same netlists, from which the tables above come (tools/results.py and
tools/supply_table.py on the run of e624c43 changed only the commit that the README's tables name).
That run took 1,304 s and 8,999 core-seconds, and the run of d370538 1,427 s and 10,159. The
difference lies mostly in the offset, local, burst and modeswitch benches, whose decks are the same in
all three runs (4,663, 847, 905 and 386 core-seconds in the run of 1b29198); its cause has not been
traced. Per bench of the run of commit e624c43, in core-seconds:

| Bench | Runs | Core-seconds |
|---|---|---|
| offset (search and dwells) | 300 | 5,304 |
| local | 10 | 1,169 |
| burst | 5 | 1,041 |
| modeswitch | 5 | 573 |
| loop | 10 | 296 |
| gmsweep | 5 | 253 |
| step | 10 | 237 |
| startup | 10 | 212 |
| gmloop | 10 | 208 |
| model | 5 | 177 |
| track | 10 | 170 |
| trim_offset, noise, flow, trim_ratio, trim_cap, supply, logic | 13 | 336 |
| drawn cells' own rows | 9 | 37 |
| faults: swapped_ota_inputs 189, halved_cc 159, swapped_offset_bits 93, ready_early 1 | 18 | 442 |

One offset run takes about 13 s of one core with eight side by side: two transient operating points
of 1 ms (at 27 °C and 1.8 V for the search, and at the corner) and 5.3 ms of dwells in steps of
up to 5 µs. The drawn cells are simulated from Magic's extraction with identical parallel devices
merged, because the trim DACs' unit arrays made every run several times slower device by device
(doc/failures.rst).

Planted faults, each a patch that signoff applies to a copy:

| Fault | Patch | Caught by |
|---|---|---|
| halved_cc | Cc of bucor_fc halved | pm_fast |
| swapped_ota_inputs | inputs of bucor_fbota swapped in schematic and layout | startup_gmloop |
| crossed_finger | one finger of the pair drawn onto the other drain | LVS of bucor_pair |
| ready_early | ready one count early | logic_bench |
| swapped_offset_bits | bits 4 and 5 of the fast-mode offset word swapped at the word select, in schematic and layout | trim_offset_steps |
