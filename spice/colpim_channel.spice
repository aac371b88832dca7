* colpim channel
.subckt colpim_channel vdd vss ibias vinp vinn iinp iinn outp outn
xbias vdd vss ibias vc vocm in_attv ip_atti ip_fdcca in_fdcca ip_fdccb in_fdccb ip_tia in_tia colpim_bias
xcore vdd vss vinp vinn iinp iinn zp zn vc in_attv ip_atti ip_fdcca in_fdcca ip_fdccb in_fdccb colpim_core
xtia vdd vss zp zn outp outn vocm ip_tia in_tia colpim_tia

* wire load estimate
cw_zp zp vss 20f
cw_zn zn vss 20f
cw_vc vc vss 20f
cw_vocm vocm vss 20f
.ends colpim_channel
