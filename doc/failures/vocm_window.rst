VOCM outside its window
=======================

The first VOCM was 0.75 of VC, taken from the rsil string of the VC generator, which multiplies the
VGS of a long NMOS held near its zero-TC current. The block runs gave VC from 0.725 to 0.870 V (inside
0.72 to 0.88 V) but VOCM from 0.544 to 0.652 V, outside 0.57 to 0.63 V at the slow and fast corners.
The VGS at the zero-TC point moves 59 to 78 mV between ss and ff, so any ratio of it keeps about 7.5 %
of spread where the window allows 5 %.

Two combinations were ruled out on paper. NMOS and PMOS gate-source voltages shift together with the
process, but a weighting that is flat in process and temperature leaves almost no voltage. A reference
current times rsil subtracted from a scaled VGS needs a VGS slope near +1 mV/K, so an overdrive near
0.56 V and a node above 1 V, and it doubles the error where rsil moves against the transistors.

Fix: a second VGS multiplier that weighs a wide NMOS (5u/10u) against a diode of narrow fingers
(0.15u/2u). In the kit's corners the narrow devices shift about 2.5 times as much as wide ones between
ss and ff, with a similar temperature slope, so VOCM = 3.98 V(wide) - 2.48 V(narrow) cancels both, and
only rsil ratios set the weights. A first fit of the two weights with four narrow fingers at 1 uA
diverged (the narrow diode's 35 kohm against the link resistor). A second, at 2 uA, held 12 to 15 mV
but missed by 20 to 30 mV at the crossings because the string current followed rsil. A sink resistor on
the narrow node cancels that, and the block runs then gave 0.596 to 0.607 V at the five corners and
the four crossings, with a sigma of 3.3 mV over 30 mismatch seeds.

The cost is about 1.7 Mohm of rsil and 5 uA. The cancellation rests on the kit's models moving narrow
and wide thresholds together, which the crossings of the locked corners do not test.
