FDCC loop gain against the triode load
======================================

With MG at W/L = 4 its channel conductance, beta times Vov or about 0.4 mS at tt, loaded each X output
with about 1.3 kohm. An output stage with a few uA of quiescent current has a transconductance near
0.1 mS, so the second stage gained only about 0.15 and the X loop had 23 dB at tt and 10 dB at ff_hot.
vx fell 6 % short of 2 (y1 - y2) at tt and 24 % at ss_cold, and the channel read 6.60 /V at tt and
3.44 /V at ff_hot.

Fix: MG went to W/L = 1 (4u/4u), which cuts the load conductance by four, and RF rose to 80.8 kohm a
side to keep the scale factor. vx is now within 3 % at tt and ss_cold in the channel staircase. The replica under VXCM went
to the same L as MG (2u/4u).
