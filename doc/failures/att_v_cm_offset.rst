att_v common-mode offset of 4 mV
================================

The mirror of att_v's common-mode amplifier ran at a different current density from the PMOS
sources, so its sense and reference devices saw different drain voltages and the output common mode
sat 4 mV off VC. VC is only a few mV above its 0.72 V floor at ff_cold, and the start-up bench checks
the att_v common mode against that window.

Fix: a 1 uA sense tail and a small, short mirror device matched in current density to the sources.
The offset is about 1 mV in block runs.
