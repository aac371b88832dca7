OTA margin at ss_cold with fast resistors
=========================================

The crossings run found the OTA's differential loop at 49.6 degrees (11.8 MHz) at ss MOS, -40 C with
bcs rsil and cap_cmim, below the 55 degree limit. RF is low there while the cold devices are fast.
Opening the Miller loop at that crossing also showed a sharp resonance (26 dB at 17.8 MHz), the sign
of a stage close to its limit.

A larger Miller capacitor (0.86 pF, then 1.2 pF) brought the margin to 55 and 61 degrees but cut the
voltage port's bandwidth at ss_hot from 4.2 to 3.3 and 3.0 MHz. The fix keeps the 0.63 pF capacitor
and lengthens the nulling resistor from 14.8 to 22.9 kohm, which moves the left-half-plane zero down:
61.6 degrees at that crossing and at least 60 degrees elsewhere, with the voltage port at 3.6 MHz at
ss_hot (schematic, ac_ports and stability benches).
