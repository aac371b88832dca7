Fully differential FDCC, first attempt
======================================

The plan replaces each FDCC's two differential-difference loops with one fully differential stage: a
PMOS Y pair (40u/3.75u) and X pair (24u/2.25u) summed on two NMOS sinks (11u/16u) whose gates the X
common-mode loop drives, a per-side NMOS gain stage, and class-AB X and Z outputs idling at 1.1 uA.
Block runs in a harness with the MG load, the att_i source resistance and the TIA input level gave
37 uA of supply current and 0.67 mV of X offset sigma (30 samples at tt, target 0.57 mV), but:

- it oscillated near 16 MHz at ss_cold with VDD at 1.19 V or more, and latched with X at VDD at
  ss_cold, 1.09 V, Y common mode 0.15 V and VXCM 0.35 V at zero input;
- the differential loop crossed at only 2 to 7 MHz. At 1 uA of idle current the output stage's
  transconductance (about 57 uS into MG's 4.4 kohm half load) gives a gain near 0.25, so the Miller
  stage carries the rest and its non-dominant poles (X node, driver mirrors) cap the crossing;
- the differential and common-mode loops shared the Miller capacitors, which the plan rules out, and
  the common-mode loop kept 37 degrees at ff_cold, full scale;
- the Z copies (2 and 4 um2 output devices, kept small for their mirror poles) gave a Z-to-X ratio
  sigma of 1.4 to 2.3 % and a zero-input Z error sigma of about 75 nA, against 0.5 % and 26 nA.

The channel keeps the first cut's two-loop FDCC (and att_i at gain 0.125) until a fully differential
stage passes these checks. The offset, feedthrough and bandwidth rows stay open with it.
