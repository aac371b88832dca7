Stability bench wired unlike the core
=====================================

The stability bench joins the open leaves itself, so it repeats the wiring of colpim_core and
colpim_channel. When FDCC B's Z outputs were moved from A's X terminals to the TIA inputs in the core,
the bench kept the old wiring for one full run, and its FDCC margins (51 to 77 degrees on the
common-mode loops, with A and B differing) belonged to a circuit that no longer existed. The run
after the fix gave equal A and B margins, 67 to 85 degrees.

Fix: the bench follows the core again, and tests/test_stability_wiring.py compares the two wirings
net by net (through the probes and the tops' joins), with a planted miswiring that it must catch.

A related measurement case: the CMFB break opens the TIA across its inner positive loop (the input
common mode follows the output through RF), so its return ratio starts at 18 dB and -180 degrees. The
phase-margin code refused it as positive feedback. It now judges a break that is declared so by its
distance from -1 at crossover, and still refuses an undeclared one.
