Step under mismatch, attempt 3: wider strips and R divided by four
==================================================================

Change: the divider resistors of bucor_lshift at a quarter of their value in
strips of w = 1.41 um and l = 1692.56 um, 5 times the area of the w = 0.35 um
strips.

Run: ``signoff sim ... step --corner tt --samples 30`` in both modes on a
scratch copy of the schematic, bucor_fbota extracted, fixed seeds.

Result: worst of 30 samples 20.0 us in fast mode and 31.3 us in low-power mode,
all 30 samples outside in both. The tail sigma 3 us after the step fell to
1.4 mV, but the strip capacitance made the nominal step miss in both modes
(2.1 us and 26.2 us). Not kept.
