att_v pair headroom against the tails
=====================================

A long, narrow input pair keeps VGS - VDSAT high, which the drain margin at ff_hot needs, but at 12
to 14 uA it runs in deep strong inversion. Its VGS then pushed the low-side tails towards triode at
ss_cold and ss_hot, which raised att_v's gain to 0.59 and its nonlinearity to 0.65 % at ss_hot.

A scan of 40 pair sizes at 6 to 15 uA (block runs) found that the pair's VGS - VDSAT at ff_hot plus
the low-side source voltage at ss_cold always comes to about 0.39 V. With VC at 0.729 V at ff_hot
the pair needs 0.32 V and the tails about 0.12 V, so both 50 mV margins cannot be had with this
topology. The drawn pair is 3u/9u in three 1 um fingers, which balances ss_hot against ff_hot: the
pair's VDS - VDSAT at +0.2 V is -17 mV at ff_hot and the tails keep 37 mV at ss_cold, 1.09 V.
Shorter pairs reach the margin with about 1/50 of the gate area and miss the offset.
