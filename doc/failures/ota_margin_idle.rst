OTA margin after the output idle cut
====================================

Larger CMFB sense resistors (with a cap_cmim across each) let the TIA's output idle current come down.
Dropping it from 21 to 11 uA took the OTA's differential loop from 72 to 53 degrees at ff_cold,
because the output stage's gm sets the second pole of the Miller loop.

Fix: 13.8 uA of idle current with a 0.63 pF Miller capacitor, which gives 59 to 77 degrees over the
corners (stability bench, schematic). The TIA draws 52.7 uA at tt.
