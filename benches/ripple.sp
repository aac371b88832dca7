* Colpim supply ripple, 50 mV at 1 MHz on vdd, at zero and at full-scale inputs
.include spice/colpim_core.spice
.include spice/colpim_channel.spice
.include benches/drive.inc
vdd vdd 0 dc {vdd} sin({vdd} 0.05 1meg)
vdv dv 0 pwl(0 0 6.2u 0 6.21u 0.2)
vdi di 0 pwl(0 0 6.2u 0 6.21u 0.2)

.control
tran 5n 12u 0 10n
write ripple.raw v(outp) v(outn)
.endc
.end
