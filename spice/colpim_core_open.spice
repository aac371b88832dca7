* colpim multiplier core, open leaf: the drawn cell, with each inner loop broken at a pair of pins
.subckt colpim_core_open vdd vss vinp vinn iinp iinn zp zn vc in_attv ip_atti ip_fdcca in_fdcca
+ ip_fdccb in_fdccb xap xan xbp xbn sap san sbp sbn cmo cmi

* attenuators
xattv vdd vss vinp vinn g1 g2 vc vxcm in_attv cmo cmi colpim_att_v_open
xatti vdd vss iinp iinn y1 y2 ip_atti colpim_att_i

* conveyors: B's Z crossed onto A's, so the TIA takes I_MG1 - I_MG2 and both X outputs carry alike loads
xfdcca vdd vss y1 y2 vxcm xap xan zp zn ip_fdcca in_fdcca sap san colpim_fdcc_open
xfdccb vdd vss y1 y2 vxcm xbp xbn zn zp ip_fdccb in_fdccb sbp sbn colpim_fdcc_open

* triode pair
xtriode xap xan xbp xbn g1 g2 vss colpim_triode

.ends colpim_core_open
