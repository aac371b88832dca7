* Colpim output offset at zero inputs, and full scale in the same run
.include spice/colpim_core.spice
.include spice/colpim_channel.spice
.include benches/drive.inc
vdd vdd 0 {vdd}
vdv dv 0 pwl(0 0 4u 0 4.01u 0.2)
vdi di 0 pwl(0 0 4u 0 4.01u 0.2)

.control
tran 10n 8u
write offset.raw v(outp) v(outn)
.endc
.end
