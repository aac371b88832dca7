* Colpim DC product surface
.include spice/colpim_core.spice
.include spice/colpim_channel.spice
.include benches/drive.inc
vdd vdd 0 {vdd}
vdv dv 0 0
vdi di 0 0

.control
dc vdv -0.2 0.2 0.025 vdi -0.2 0.2 0.025
write dc_surface.raw v(dv) v(di) v(outp) v(outn)
.endc
.end
