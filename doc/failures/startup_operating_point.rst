Start-up bench without an operating point
=========================================

At ss_cold the start-up bench stopped with "Transient op failed, timestep too small". The bench starts
with vdd at 0 V while the third channel already has its 10 uA reference on, and an ideal current sink
on an unpowered ibias has no DC solution.

Fix: a diode from vss clamps each ibias at about -0.6 V, as a real mirror output would stop there, and
the transient starts with every node at 0 V (uic), which is the state before the supply ramp. The
bench then ran at every corner (0 to 5.1 us, and 1000 at ss_hot for VXCM).
