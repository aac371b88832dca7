* Colpim port bandwidth, each port with the other at full scale
.include spice/colpim_core.spice
.include spice/colpim_channel.spice
.include benches/drive.inc
vdd vdd 0 {vdd}
vdv dv 0 dc 0 ac 1
vdi di 0 dc 0.2 ac 0

.control
set appendwrite
ac dec 20 1k 1g
write ac_ports.raw v(outp) v(outn)
alter vdv dc = 0.2
alter vdv acmag = 0
alter vdi dc = 0
alter vdi acmag = 1
ac dec 20 1k 1g
write ac_ports.raw v(outp) v(outn)
.endc
.end
