* colpim triode pair
.subckt colpim_triode xap xan xbp xbn g1 g2 vss
* W/L = 1 keeps each X load near 12 kohm, so the conveyors hold their loop gain with a few uA of
* output current. 64 um2 brings the VT2 - VT1 sigma to about 0.7 mV, 0.7 %FS of feedthrough.
xmg1 xap g1 xan vss sg13_lv_nmos w=8u l=8u
xmg2 xbp g2 xbn vss sg13_lv_nmos w=8u l=8u
.ends colpim_triode
