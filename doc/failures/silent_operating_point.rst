Silent operating-point failure of att_v
=======================================

At ss_cold with VDD at 1.09 V the ``op`` analysis of att_v alone returned outputs at -17 V with no
error message. Headroom figures at that supply are therefore taken from a transient that starts at
the nominal supply and then steps down, never from ``op``.
