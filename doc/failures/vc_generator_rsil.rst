VC generator and the rsil spread
================================

The resistor string's current shifts the shunt device's current by about 9 % between bcs and wcs
rsil, which moved VC by about 22 mV at the crossings. A sink resistor on the narrow branch and refitted
weights cancel part of it. 20 mV remain between ff_hot and ff_hot_wcs (levels bench at the corners
and crossings, schematic).

The plan asked for VC near 0.80 V at ff_hot. With MG at 8u/8u the kit gives MG a threshold of 0.123 V
there, so VXCM at most 0.35 V and an overdrive of at most 0.28 V cap VC at 0.753 V. VC is 0.729 V at
ff_hot and spreads 70 mV over the corners.
