Step under mismatch, attempt 1: wider strips
============================================

Change: every divider strip of bucor_lshift at w = 0.69 um and l = 3170.06 um,
still 10 Mohm at tt, 4.6 times the area of the w = 0.35 um strips.

Run: ``signoff sim ... step --corner tt --samples 30`` in both modes on a
scratch copy of the schematic, bucor_fbota extracted, fixed seeds.

Result: worst of 30 samples 65.1 us in fast mode (26 outside 2 us) and 82.9 us
in low-power mode (20 outside 10 us). The tail sigma 3 us after the step fell
from 3.4 mV to 1.7 mV, but each strip carries 0.21 pF, and the nominal step took
3.6 us rising and 4.6 us falling in fast mode. Not kept.
