TIA loop margins
================

The first TIA's differential loop had 30 to 40 degrees. About 20 degrees went to the feedback
network's pole and zero (the input capacitance against the feedback capacitor) and the rest to the
output pole. Short-L output devices (but not 0.2 um, where the quiescent current collapsed at ss_cold
and 1.09 V) and a large nulling resistor brought it to 55 to 65 degrees.

When RF grew from 18 to 80.8 kohm (see the note on the FDCC loop gain), the feedback factor fell and
the differential loop dropped to 36 degrees with 70 fF across RF, and the Miller loop then showed the
closed loop's peaking. 0.15 pF restored 61 degrees at tt but left 51 degrees at ff_cold. 0.2 pF gives
63 degrees at ff_cold and puts the RF-Cf pole near 10 MHz at tt.
