* Colpim four-quadrant staircase
.include spice/colpim_core.spice
.include spice/colpim_channel.spice
.include benches/drive.inc
vdd vdd 0 {vdd}

* zero, then (+,+) (+,-) (-,+) (-,-) for 2 us each
vdv dv 0 pwl(0 0 3u 0 3.01u 0.2 7u 0.2 7.01u -0.2)
vdi di 0 pwl(0 0 3u 0 3.01u 0.2 5u 0.2 5.01u -0.2 7u -0.2 7.01u 0.2 9u 0.2 9.01u -0.2)

.control
save v(outp) v(outn) v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.xcore.xap) v(xdut.xcore.xan) v(xdut.xcore.xbp) v(xdut.xcore.xbn)
save @n.xdut.xcore.xtriode.xmg1.nsg13_lv_nmos[vth] @n.xdut.xcore.xtriode.xmg2.nsg13_lv_nmos[vth]
tran 10n 11u
write function.raw
.endc
.end
