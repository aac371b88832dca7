* Colpim supply power at zero inputs
.include spice/colpim_core.spice
.include spice/colpim_channel.spice
.include benches/drive.inc
vdd vdd 0 {vdd}
vdv dv 0 0
vdi di 0 0

.control
tran 10n 5u
write power.raw v(vdd) i(vdd)
.endc
.end
