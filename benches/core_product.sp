* Colpim core four-quadrant Z current, loaded by the TIA
.include spice/colpim_bias.spice
.include spice/colpim_tia.spice
.include spice/colpim_core.spice
.include benches/ports.inc
vdd vdd 0 {vdd}

* zero, then (+,+) (+,-) (-,+) (-,-) for 2 us each
vdv dv 0 pwl(0 0 3u 0 3.01u 0.2 7u 0.2 7.01u -0.2)
vdi di 0 pwl(0 0 3u 0 3.01u 0.2 5u 0.2 5.01u -0.2 7u -0.2 7.01u 0.2 9u 0.2 9.01u -0.2)

* core, with ammeters into the TIA inputs
xbias vdd vss ibias vc vocm in_attv ip_atti ip_fdcca in_fdcca ip_fdccb in_fdccb ip_tia in_tia colpim_bias
xcore vdd vss vinp vinn iinp iinn zp zn vc in_attv ip_atti ip_fdcca in_fdcca ip_fdccb in_fdccb colpim_core
vzp zp tia_p 0
vzn zn tia_n 0
xtia vdd vss tia_p tia_n outp outn vocm ip_tia in_tia colpim_tia
cloadp outp vss 1p
cloadn outn vss 1p

.control
save i(vzp) i(vzn)
tran 10n 11u
write core_product.raw
.endc
.end
