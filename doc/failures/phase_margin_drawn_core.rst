Loop margins lost to the drawn core's wiring
=============================================

The stability bench on the first drawn core's extracted leaf (parasitics "c", bias and TIA
schematics) found two loops below 55 degrees. FDCC A's X common-mode loop had 54.4 degrees at ff_cold
with +0.2 V on both ports and 50.0 degrees at the ss MOS, -40 C, 1.14 V, bcs crossing, where the
OTA's differential loop had 51.1 degrees. The schematic gave 61.7, 60.4 and 61.6 degrees in the
same runs, and the sign-off had judged only the schematic.

Cause
-----

We put the extracted capacitances back on the schematic as lumped loads, one group at a time, at the
crossing. The X wires (about 200 fF, and 150 fF on the sense wire) cost nothing on their own. The
loss came from the conveyor's inner nodes, which every full-width metal4 bus and metal5 column of the
side cell reached: about 200 fF on the mirror diode d, 140 fF on its output go with 34 fF between
the two, and 120 fF on each class-AB gate. Those nodes alone took 7 of the 10 degrees. In the OTA
loop, zp and zn ran side by side on adjacent tracks for the whole height of both conveyors, and
their 69 fF of coupling counts twice in a differential loop, which took 3.5 of the 10 degrees.

Attempts left out
-----------------

- A Miller capacitor split between gn and gp dropped the common-mode loop to 26 degrees.
- 7 % more Miller capacitance (with the longer nulling resistor) gave 57 degrees but cut the current
  port's bandwidth at ss_hot by 9 %, close to the tenth that a listed miss may lose.
- A larger RF bypass capacitor (0.22 pF) with the longer OTA nulling resistor gave 62 degrees but cut
  the voltage port's bandwidth at ss_hot by 13 % against the same core without it.

Fix
---

In the layout, the side cell's buses now run only between their outermost vias, d and go never sit
side by side on a bus or in a column, and zp and zn are 3 um apart where they run together. In the
circuit, the conveyor's nulling resistor grew from 2.7 to 10.8 kohm and the OTA's from 22.9 to
26.9 kohm. The conveyor's Miller capacitor and the OTA's RF bypass are unchanged, so the loops'
crossings hold.

`signoff run signoff/core.toml` now finds at least 59.0 degrees at the crossing (the OTA's loop 59.3)
and 61.9 degrees at ff_cold on the extracted leaf. The listed misses moved little. At ss_hot the
current port's bandwidth went from 1.05 to 0.98 MHz on the extracted core and from 0.93 to 0.89 MHz
on the schematic, and the voltage port's from 3.40 to 3.61 and from 3.61 to 3.82 MHz. Ripple at
ss_hot went from 2.00 to 1.70 %FS (extracted) and from 1.43 to 1.31 %FS (schematic), and the offset
is unchanged.

The extraction gives the body of every rsil segment (192 in the core) a node of its own, which only
the body's wiring capacitors reach. With these nodes the operating point at ff_cold fell from gmin
stepping back to source stepping or a transient, up to several minutes a solve, so
signoff/core.toml gives every node a 1 Tohm shunt. Even with the shunt, a nulling resistor drawn as 32 segments of 25 um (or 16 of 50 um)
still fell back to source stepping at ff_cold, about 47 s a solve and some 30 minutes for the
stability bench. Eight segments of 100 um converge in about 10 s, at the cost of a taller conveyor
cell.
