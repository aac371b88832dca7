FDCC common-mode margin against bandwidth
=========================================

With independent X sides, the differential loop sees MG's channel (about 2.6 kohm to the midpoint)
while the common-mode loop sees only capacitance, mostly the X pair's gate. The same Miller capacitor
must serve both. With 0.5 pF and the first 864 um2 NMOS mirror, the differential loop crossed at
1.5 MHz and the common-mode loop had 40 to 47 degrees. A 144 um2 mirror moved the mirror doublet up and
raised the port bandwidth to 4.5 to 11 MHz at tt, but with 0.5 to 0.75 pF the common-mode margin fell to
between -53 and 42 degrees. Doubling the output quiescent current did not help, and an R-C common-mode
termination of practical size (2 x 20 kohm and 15 pF) made it worse, because its zero sat above the
crossing.

Kept: about 1.4 pF of Miller capacitance and twice the output quiescent current. In the stability
bench at ff_cold, the worst corner, this gives 65 degrees on the common-mode loop, against 51 degrees
with 1 pF. It costs current-port bandwidth (0.9 to 1.5 MHz against 3 MHz in the port bench at ss_cold
and ff_cold), so the bandwidth row stays open. A separate common-mode compensation (a common-mode load
that the differential signal does not see, or a common-mode sense with its own slower path) is the
next step.
