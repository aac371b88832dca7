Asymmetric four-quadrant response
=================================

With FDCC B's Z outputs driving FDCC A's X terminals, A's X output carried I_MG1 - I_MG2 and B's
carried I_MG2. Their vx errors then differed, so the output for VG1 > VG2 and for VG1 < VG2 differed by
7 % at tt (0.0740 V against 0.0690 V at full scale), which is a |x| y term that no bilinear fit removes.

Fix: B's Z outputs are crossed onto A's at the TIA inputs, so each X output supplies its own triode
current. The error becomes I_MG1 - I_MG2 = vx (G1 - G2)(1 - e (G1 + G2)), and G1 + G2 does not depend
on the voltage port, so it is a plain gain error. The four states now agree to 0.01 %.
