FDCC latch at full scale
========================

The first FDCC sensed both X outputs in each side's amplifier (an X pair and a cross pair), so the
common mode kept only about 5 % of the loop gain. In the channel at tt, a full-scale input
(VG1 - VG2 = +-0.1 V with y1 - y2 = +-25 mV) sent both conveyors into a state with the X nodes at 0.04
to 0.11 V and the output stages at the rails, and the staircase read 10.07 /V with a latched core. A
DC sweep of the conveyor pair started cold at y1 - y2 = -50 mV landed in the same state. When the X
common mode fell, both sense pairs ran out of range and the loop opened.

Fix: each X side is an independent loop. A differential-difference input (a Y pair and an X pair of
equal PMOS devices into one NMOS mirror) forces V(x) - V(vxcm) = +-(y1 - y2) on its own output, so
there is no common-mode loop to lose. The cold-start sweep and the staircase came out right at every
corner after the change.
