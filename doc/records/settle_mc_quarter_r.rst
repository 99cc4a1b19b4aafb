Step under mismatch, attempt 2: R divided by four
=================================================

Change: the divider resistors of bucor_lshift at a quarter of their value
(2R = 10 Mohm, R = 5 Mohm) in strips of w = 0.69 um and l = 792.56 um, about the
same strip area, so the divider time constant falls from 64 us to about 16 us.

Run: ``signoff sim ... step --corner tt --samples 30`` in both modes on a
scratch copy of the schematic, bucor_fbota extracted, fixed seeds.

Result: worst of 30 samples 25.9 us in fast mode (21 outside 2 us) and 27.8 us
in low-power mode (13 outside 10 us). The tail is shorter but as large. The input
resistance falls to 15 Mohm, the divider noise doubles, and the nominal
low-power step slows to 4.8 us rising and 7.6 us falling. Not kept.
