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
40.1 MΩ at tt and 34 MΩ to 46 MΩ over the corners (`make datasheet` of 2026-12-25, extracted core).

The rows are judged at 1 µA of ibias. Every locked row of the loop, gmloop, step and track benches
also holds at 0.95 µA and at 1.2 µA at all five corners (schematic netlists, runs of
`signoff sim signoff/bucor.toml loop gmloop step track --at ibias=...`). The low end is set by the
fast-mode GBW at ss_hot, 3.28 MHz at 0.95 µA. At 0.9 µA, with an earlier Cc of 2 × 0.7 pF, it was
2.93 MHz.

## Cells

One block a file in cells/, each a hand-written subcircuit with the reason for each size beside
the device. cells/bucor.spice wires them as bucor_open, with the gm loop brought out as vfb_ota and
vfb_ls, and as bucor, with both on one net.

| Cell | Holds |
|---|---|
| bucor_bias | ibias mirror, mode fingers switched at their gates, mode inverter |
| bucor_lshift | two pfet_01v8_lvt followers (200/2) and the replica follower (50/2) in one array, dividers of 0.75 pF MIM units and 10 MΩ res_xhigh_po strips |
| bucor_pair | nfet_01v8 pair (25/2) and replica device (12.5/2), tail 12 µA or 2.4 µA, replica tail at a quarter, vref divider |
| bucor_fbota | three-mirror OTA with lvt PMOS inputs, low-voltage cascoded mirrors and a 3 pF load on vfb |
| bucor_fc | folded cascode into a cascoded NMOS mirror, 2 × 0.65 pF Cc into the cascode sources |
| bucor_out | lvt output devices, floating class-AB pair and its two translinear stacks |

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
| cap | 5 | a unit MIM bank behind a 17 fF MIM on the inp floating gate, each unit switched by its bottom plate between inp and vfb | 0.5 fF, 0.036 % of the capacitive ratio | ±0.55 % | 16 |
| offset_fast, offset_lp | 7 each | a current set by ibias through a 17.5 kΩ strip between each follower and its pair gate, one word for each mode, selected by fast | 0.42 mV at the input | ±27 mV | 64 |

The inn divider and the gn side carry the same strips, MIMs, switches and current units held at
mid-range, so both sides stay alike. No switch junction sits on a floating gate, the node between
the small MIM and its bank carries MIM plates alone, and no trim adds a device at dp or ns1. The
offset correction is a voltage from ibias and poly alone, so it keeps its value at the input over
temperature and supply as long as ibias comes from a voltage across a resistor of the same kind.
Every unit of the offset current enters the same follower whichever way it is steered, so the
follower current does not move with the code. The steps are from the trim benches at tt
(trim_ratio, trim_cap, trim_offset). The ranges cover more than 4 σ of the spread of the untrimmed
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
one of its 300 runs before it measures the trimmed levels at the corner, in dwells of one
transient (benches/offset.sp).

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

TRIM_RESULTS

## Layout

The core is drawn by layout/draw_core.py (`make layout`, KLayout's Python module) on the kit's
layers, with explicit placement and straight wires, and written to build/gds. Each drawn cell has a
configuration of its own (signoff/bucor_lshift.toml, signoff/bucor_pair.toml, signoff/bucor_fbota.toml)
with DRC in the kit's KLayout deck and Magic's full rules, LVS, extraction and one row on the cell
alone. signoff/bucor.toml simulates the three cells from their extracted netlists.
bucor_fc, bucor_out and bucor_bias stay schematics with estimated wire loads.

| Cell | Size (µm) | Area (µm²) | Matching |
|---|---|---|---|
| bucor_lshift | 189.84 × 198.46 | 37,676 | MIM units in two rows of eight, every group common-centroid with dummies; 14 serpentine strips, one a 10 MΩ strip, both dividers interleaved with dummies; followers and replica follower as P N R N P |
| bucor_pair | 160.98 × 26.56 | 4,276 | pair and replica device as D M1 M2 R M2 M1 D in a ring of substrate taps; tail and replica-tail units interleaved on one centroid |
| bucor_fbota | 50.73 × 62.68 | 3,179 | input pair as D AABBBBAA D; mirror rows of equal fingers |

The core takes 45,131 µm² in all (sizes as printed by `make layout`). The two floating gates
carry 315.8 fF and 314.9 fF of extracted wiring capacitance. What matters for the step is that
the two dividers keep equal capacitive ratios, because at DC the resistors set both ratios exactly
and any capacitive difference settles with the 64 µs divider time constant. The wiring of the two
floating gates and of the strip junctions is therefore shielded and balanced net by net, which
leaves 4·10⁻⁵ of the input on fgp − fgn at 20 kHz (a simulation of the extracted cell alone with
both inputs driven and vfb at minus half of them).

![bucor_lshift](doc/plots/bucor_lshift.png)
![bucor_pair](doc/plots/bucor_pair.png)
![bucor_fbota](doc/plots/bucor_fbota.png)

## Results

<!-- results: written by tools/results.py, do not edit by hand -->

Worst figure of each row at each corner, over both modes and every level and sample that the row sets. Run: `signoff run signoff/bucor.toml` of 2026-12-25 on commit b22bfe9. Netlists: bucor_fbota, bucor_lshift, bucor_pair from their extracted layouts, the other blocks from schematics with estimated wire loads.

| Row | Unit | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|---|---|---|
| main_tt | mV | ≤ 10 | 3.44 |  |  |  |  | extracted core | met |
| main | mV | ≤ 10 | 3.44 | 3.34 | 3.96 | 3.27 | 3.91 | extracted core | met |
| main_burst | mV | ≤ 2 | 0.696 | 0.556 | 0.71 | 0.844 | 1.02 | extracted core | met |
| gm_var_fast | % | ≤ 3 | 0.00483 | 0.00409 | 0.00794 | 0.00749 | 0.01 | extracted core | met |
| gbw_fast | MHz | ≥ 3 | 4.33 | 4.08 | 3.29 | 5.19 | 4.16 | extracted core | met |
| gbw_lp | MHz | ≥ 0.6 | 0.995 | 0.908 | 0.752 | 1.2 | 0.977 | extracted core | met |
| pm_fast | deg | ≥ 55 | 65.7 | 67.3 | 68.9 | 62.6 | 63.7 | extracted core | met |
| pm_lp | deg | ≥ 55 | 69.2 | 70.8 | 72.2 | 66.4 | 67.9 | extracted core | met |
| gain_fast | dB | ≥ 66 | 85.1 | 90.8 | 81.9 | 83.2 | 70.1 | extracted core | met |
| gain_lp | dB | ≥ 66 | 79.9 | 82.9 | 79.7 | 77.4 | 69.1 | extracted core | met |
| gmloop_pm_fast | deg | ≥ 55 | 74 | 75.5 | 74.8 | 72.5 | 72.7 | extracted core | met |
| gmloop_pm_lp | deg | ≥ 55 | 73.7 | 75.3 | 74.4 | 72.3 | 71.9 | extracted core | met |
| settle_fast | us | ≤ 2 | 0.704 | 1.41 | 0.849 | 0.601 | 0.605 | extracted core | met |
| settle_lp | us | ≤ 10 | 2.29 | 3 | 2.97 | 1.5 | 1.49 | extracted core | met |
| offset | mV | ≥ -20 and ≤ 20 | 17.4 | 16.9 | 16.7 | 18.5 | 18.3 | extracted core | met |
| idd_fast | uA | ≤ 120 | 82.4 |  |  |  |  | extracted core | met |
| idd_lp | uA | ≤ 25 | 21.2 |  |  |  |  | extracted core | met |
| startup_gmloop | mV | ≤ 10 | 1.14 | 0.862 | 1 | 1.41 | 1.7 | extracted core | met |
| startup_out | mV | ≤ 10 | 0.551 | 0.774 | 0.732 | 0.763 | 0.821 | extracted core | met |
| model_gbw | % | ≤ 10 | 1.75 | 0.647 | 0.00456 | 3.42 | 2.06 | model, extracted blocks | met |
| thd | dB | ≤ -60 | -97.9 |  |  |  |  | model, extracted blocks | met (stretch) |
| noise | nV/rtHz | ≤ 150 | 186 | 171 | 213 | 180 | 222 | extracted core | missed (stretch) |
| logic_bench |  | ≤ 0 | 0 |  |  |  |  | RTL | met |
| logic_reset |  | ≤ 0 | 0 |  |  |  |  | RTL | met |
| flow_violations |  | ≤ 0 | 0 |  |  |  |  | routed netlist | met |
| flow_setup | ns | ≥ 0 | 37.8 |  |  |  |  | routed netlist | met |
| flow_hold | ns | ≥ 0 | 0.169 |  |  |  |  | routed netlist | met |
| settle_fall_fast | us | ≤ 2 | 1.05 | 1.23 | 1.47 | 0.837 | 1.07 | extracted core | met |
| settle_fall_lp | us | ≤ 10 | 2.79 | 3.54 | 3.56 | 2.13 | 1.93 | extracted core | met |
| settle_mc_fast | us | ≤ 2 | 127 |  |  |  |  | extracted core | out of reach |
| settle_mc_lp | us | ≤ 10 | 125 |  |  |  |  | extracted core | out of reach |
| mode_to_fast | us | ≤ 2 | 0.644 | 0.642 | 0.773 | 0.579 | 0.706 | extracted core | met (stretch) |
| mode_to_lp | us | ≤ 10 | 1.42 | 1.44 | 1.82 | 1.22 | 1.59 | extracted core | met (stretch) |
| local_damping_fast |  | ≥ 0.4 | 0.235 | 0.22 | 0.23 | 0.25 | 0.321 | extracted core | pending |
| local_damping_lp |  | ≥ 0.4 | 0.163 | 0.168 | 0.166 | 0.159 | 0.166 | extracted core | pending |
| local_stable_fast |  | ≥ 0.1 | 0.235 | 0.22 | 0.23 | 0.25 | 0.321 | extracted core | met |
| local_stable_lp |  | ≥ 0.1 | 0.163 | 0.168 | 0.166 | 0.159 | 0.166 | extracted core | met |

Own row of each drawn cell, from the last `signoff run` of its own configuration on the extracted layout (corners tt, ss_cold and ff_hot of that configuration).

| Cell | Row | Unit | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| bucor_fbota | ota_gain | dB | ≥ 60 | 66.6 | 68 | 64.4 | met |
| bucor_lshift | lshift_gain |  | ≥ 0.32 and ≤ 0.34 | 0.33 | 0.33 | 0.33 | met |
| bucor_pair | pair_track | mV | ≥ -2 and ≤ 2 | -0.81 | -0.783 | -0.907 | met |

<!-- end of results -->

The supply current counts the 1 µA reference. The crossings of the specification's ranges that
the corners leave out (slow and cold with low passives, fast and hot with high passives, fast and
hot at 1.62 V) are run outside CI by `make crossings` on the extracted core and recorded in
doc/crossings.rst. Every figure there meets its row.

The main curves, drawn by `make plots` (tools/plots.py) from the same run:

![gm against common mode](doc/plots/gm_vs_vcm.png)
![loop gain at tt](doc/plots/loop_tt.png)
![step at tt](doc/plots/step_tt.png)

Rows marked pending are listed in signoff/pending with their reasons. The rows settle_mc_fast and
settle_mc_lp show the divider tail under mismatch: the resistor ratios of the two dividers differ
by about 0.17 % sigma, which leaves a few mV that decays with the 64 µs divider time constant
after a step. Three attempts on the strips are recorded in doc/failures.rst, and the divider trim
of later work is the fix. Until then a step under mismatch settles to 0.1 % within about 127 µs,
although the typical part settles within 2 µs.

Every operating point of every bench comes from ngspice's transient op, a 1 ms transient from
power-on in 2 µs steps (`[spice] init` of each configuration, 2 ms in the cells' own
configurations and the sweeps). Newton, gmin and source stepping
each left the physical branch of the kit's res_xhigh_po in a few of the 1,500 offset runs, with
strips at 27 kV (doc/failures.rst). No bench holds a nodeset.

The local loops that neither Tian probe breaks (Cc into the cascode sources around the output
stage, and the floating class-AB control) are shown by the local bench: a small AC current into
out, dp, ns1, pg and ng at three input levels, at the lowest stated ibias of 0.95 µA, gives the
damping ratio of every pole pair. They are stable at every corner in both modes, with no pole pair
near the right half-plane (rows local_stable_fast and local_stable_lp), but underdamped near
45 MHz in fast mode and 15 MHz in low power (rows local_damping_fast and local_damping_lp, pending).

## Mode controller

bucor_ctrl (logic/bucor_ctrl.sv) drives fast from the ADC's burst requests on the ADC clock
(50 ns). It synchronises burst_req in two stages, raises fast, and raises ready FAST_CYCLES = 24
clocks later. When the request falls it drops ready a cycle ahead of fast and raises it again
LP_CYCLES = 55 clocks after fast has fallen, and after reset too. ready therefore means that the
buffer has settled in the mode that fast shows, and the ADC takes burst samples only with fast and
ready both high. Both counts are the worst figures of the modeswitch bench (0.773 µs and 1.817 µs
at ss_hot, CI run of commit b22bfe9, extracted core) with 50 % margin. logic/README.md gives its ports, its testbench and its flow.

| Bench | What it does |
|---|---|
| logic | Icarus testbench around a model of the buffer's settling, every output checked cycle by cycle against a reference model, and a reset test that counts unknown outputs |
| flow | the stock OpenROAD flow on sky130hd (logic/flow), then OpenSTA at the slow and fast corners with a 5 % derate |
| burst | the transistor buffer at three input levels and bucor_ctrl in one ngspice run through d_cosim, fast through a sky130_fd_sc_hd buffer |

## Model

bucor/model.py is the model of errors and noise: input gm against common mode, offset, finite
gain, slewing, HD2 and HD3, and noise. The bench `model` (bucor/model_bench.py) runs its blocks at
each corner on the same netlists as the other benches (the input stage into bucor_fc with pg and
ng held at three common-mode levels, the second stage, the MIM capacitors of the netlist), builds
the model from them, and compares the model's GBW with a transistor Tian run at VDD/2 in fast mode.
Nothing is typed in or kept between runs.

The one-third weighting of the dividers lowers HD2 by 9.3 dB and HD3 by 18.9 dB against the same
pair driven directly, near 20·log10 3 and 40·log10 3 (model bench at tt in the CI run of commit
b22bfe9). The model's THD of a 1.4 Vpp 1 kHz tone at 1.8 V, −97.9 dB at tt, comes from the pair's
curve and the second stage's gain at three output levels, over 64 coherent periods. It leaves out the voltage dependence of the divider
resistors, so it is a lower bound on the distortion.

The planted halved Cc moves the model with the transistors. At tt the model gives 4.45 MHz and the
loop 4.37 MHz on the design, and 8.21 MHz and 7.65 MHz with the patch (runs of
`signoff sim signoff/bucor.toml model --corner tt` on the design and on a patched copy).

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
table above and the datasheet's characteristics from the last sign-off run.

A whole CI run (`bash .ci/run` in a clean clone with an empty HOME, commit b22bfe9) took 4,125 s
on 8 cores. The spec check of signoff/bucor.toml took 3,668 s of it and the planted faults 408 s,
while the tests, the drawing and the three cells' own configurations took under a minute. The
1,500 offset runs alone spanned 1,891 s. One of them needs about 6 s of one core on an idle
machine, of which ngspice spends 2 s loading the kit's models for the 270 device instances of the
extracted core and the rest on the 1 ms transient op, and eight of them side by side take 7 to
11 s each. The 70 step runs, each a 605 µs transient of the extracted core, take most of the
rest (83 s each on average). The CI run of commit 9be60e1, with a 2 ms transient op, took 5,083 s.

Planted faults, each a patch that signoff applies to a copy:

| Fault | Patch | Caught by |
|---|---|---|
| halved_cc | Cc of bucor_fc halved | pm_fast |
| swapped_ota_inputs | inputs of bucor_fbota swapped in schematic and layout | startup_gmloop |
| crossed_finger | one finger of the pair drawn onto the other drain | LVS of bucor_pair |
| ready_early | ready one count early | logic_bench |
