* colpim multiplier core, the product cell: the open leaf with each break joined
.subckt colpim_core vdd vss vinp vinn iinp iinn zp zn vc in_attv ip_atti ip_fdcca in_fdcca ip_fdccb in_fdccb
xopen vdd vss vinp vinn iinp iinn zp zn vc in_attv ip_atti ip_fdcca in_fdcca ip_fdccb in_fdccb
+ xap xan xbp xbn xap xan xbp xbn cm cm colpim_core_open
.ends colpim_core
