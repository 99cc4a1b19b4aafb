# Mode controller

bucor_ctrl drives the buffer's fast pin from the ADC's burst request and tells the ADC on ready when
the buffer has settled in the mode that fast shows. It runs on the ADC clock (50 ns period).

| Port | Direction | Function |
|---|---|---|
| clk | in | ADC clock |
| rst_n | in | asserted low asynchronously, released on the clock |
| burst_req | in | asynchronous request for the fast mode, synchronised in two stages |
| fast | out | to the buffer's fast pin |
| ready | out | the buffer has settled in the mode that fast shows |

## Operation

When the synchronised request rises, fast is raised and ready stays low for FAST_CYCLES. When the
request falls, a high ready is dropped one cycle ahead of fast, and it rises again LP_CYCLES after
fast has fallen. A request that changes during a count restarts the count in the new mode. If the
request returns in the cycle where ready was dropped, fast never falls, so ready rises again on the
next cycle. Reset gives fast and ready low, and ready rises LP_CYCLES after the release. A burst is
sampled only while fast and ready are both high.

| Parameter | Default | Source |
|---|---|---|
| FAST_CYCLES | 44 | 1.5 × 1.465 µs to the fast mode |
| LP_CYCLES | 71 | 1.5 × 2.345 µs to the low-power mode |

Both times are the worst of the modeswitch bench, at ss_hot, in the clean-clone CI run of commit
96f35ce.

## Verification

`make -s logic-bench` runs the Icarus testbench in logic/tb. It compares fast and ready every cycle
with a reference model of the controller, and holds ready against a model of the buffer that
settles 1.465 µs after fast rises and 2.345 µs after it falls. The stimulus has a fixed seed and
covers short requests, requests that toggle during either count, long bursts and resets in the
middle of a count. Any unknown output after the first reset is counted on its own. The bench prints
`failures` and `unknown_outputs`, and both must be 0.

`make -s flow-bench` takes the controller through the stock OpenROAD flow on sky130hd in build/flow
(logic/flow/config.mk) and times the routed design in OpenSTA at the slow and fast corners with a
5 % derate. It prints the DRC, antenna, unplaced and unrouted count as `violations`, and the worst
setup and hold slack of the two corners.

| Figure | Value | Run |
|---|---|---|
| failures | 0 | `signoff sim signoff/bucor.toml logic` |
| unknown_outputs | 0 | `signoff sim signoff/bucor.toml logic` |
| violations | 0 | `signoff sim signoff/bucor.toml flow` |
| setup_slack_ns | 37.832 | `signoff sim signoff/bucor.toml flow`, slow corner |
| hold_slack_ns | 0.169 | `signoff sim signoff/bucor.toml flow`, fast corner |

Note that the fast corner is the kit's ff Liberty at 1.95 V and -40 °C, since none is given at 1.98 V.
