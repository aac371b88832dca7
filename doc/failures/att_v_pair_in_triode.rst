att_v pair left saturation at ff_hot
====================================

The first att_v pair (longer L) reached 4.8 %FS of residual at ff_hot in the block's own sweep. Its
drains sit at VC - 50 mV, as low as 0.68 V there, while its sources sit at 0.95 V less VGS, so the
device carrying the larger current went into triode. A narrower pair helped only a little, because the
margin VDS - VDSAT is set by VC, VT and the input level rather than by the size.

Fix: a minimum-length pair (8u/0.13u, two fingers). Its halo-raised VT gives the missing headroom, and
the worst residual of the block run became 0.15 %FS. The small gate area is a mismatch risk that the
offset and feedthrough samples must show.
