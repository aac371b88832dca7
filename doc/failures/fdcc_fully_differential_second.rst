Fully differential FDCC, second attempt
=======================================

The second attempt kept the summed Y and X pairs (40u/3.75u on equal 3 uA tails, 16u/12u sinks) and
compensated the two modes apart: one 1.4 pF capacitor across the two sink nodes for the differential
loop, and four small capacitors with 63 kohm rsil from the sense pins to the sink nodes, whose
differential currents cancel, for the common mode. Each sink node drove its own inverting class-AB
stage with no shared follower node. Block runs at all eleven corner and crossing headers (99 loop
gains, 90 closed-loop transients, 30 mismatch samples) gave:

- differential margin 69 to 99 degrees, but a crossing of only 0.5 to 3.2 MHz, because the cross
  capacitor must hold the loop when MG's overdrive shrinks (ss_cold, VXCM 0.35 V);
- common-mode margin down to 25 degrees at ss_cold and conditional stability at full scale. The
  sink gates (about 4 pF) put a pole near 1 MHz in the common-mode path, and the inner loop of the
  common-mode capacitors runs into the class-AB mirror poles near 30 MHz (0.25 to 1 uA of idle);
- a second stable state at ss_cold with VDD at 1.09 V, X parked near 0.62 V: the sink node sits at
  the NMOS driver's gate voltage, which follows NMOS VT, while the Y pair's drain limit follows PMOS
  VT and the Y common mode, and at ss_cold the driver needs more than that window allows;
- X offset sigma 0.71 mV, Z error sigma 155 nA and Z ratio sigma 2.4 %, from 2 um2 output copies.

The next attempt must set the sink-node level with a level shift that tracks the Y pair, keep the
sink gates off the fast common-mode path, and move larger, cascoded Z copies onto mirrors outside the
X loop. The channel keeps the two-loop FDCC meanwhile.
