att_v common-mode loop margin
=============================

The first att_v common-mode loop had 51 degrees of phase margin. A larger Miller capacitor made it
worse, because its path also runs from the centre node to the amplifier output.

Fix: less transconductance in the CM amplifier (1u/6u input devices), which gave 60 to 64 degrees in
the block runs. Note that a plain series voltage injection at this break reads wrong, since the
amplifier output is high impedance against the PMOS gates, so the stability bench uses both of
Tian's injections.
