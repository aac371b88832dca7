* colpim triode pair
.subckt colpim_triode xap xan xbp xbn g1 g2 vss
* MG1 across FDCC A's X, MG2 across FDCC B's X. W/L = 1 keeps each X load near 5 kohm, so the
* conveyors hold their loop gain with a few uA of output current. WL = 16 um2 for VT matching.
xmg1 xap g1 xan vss sg13_lv_nmos w=4u l=4u
xmg2 xbp g2 xbn vss sg13_lv_nmos w=4u l=4u
.ends colpim_triode
