att_v common-mode loop at 25 degrees
====================================

With the larger PMOS sources (about 10 pF on their gates) and the 8u/8u MG gates on the outputs, the
second pole of att_v's common-mode loop fell near 1 MHz and the loop kept only 25 degrees. A nulling
resistor in series with the Miller capacitor made it worse.

Fix: three 1 pF Miller capacitors from the centre node to cmo, 2 pF from the centre node to vss, and
a sense pair at L = 12 um. The stability bench then reads 66 to 68 degrees at every corner, at zero
and at full-scale input (schematic).
