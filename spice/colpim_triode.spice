* colpim triode pair
.subckt colpim_triode xap xan xbp xbn g1 g2 vss
* MG1 across FDCC A's X, MG2 across FDCC B's X; W/L = 4 sets beta = 1.65 mA/V2 at tt,
* L = 2u keeps the VT mismatch near 1.4 mV and the gate load near 0.25 pF
xmg1 xap g1 xan vss sg13_lv_nmos w=8u l=2u ng=2
xmg2 xbp g2 xbn vss sg13_lv_nmos w=8u l=2u ng=2
.ends colpim_triode
