* Colpim bias levels at zero inputs
.include spice/colpim_core.spice
.include spice/colpim_channel.spice
.include benches/drive.inc
vdd vdd 0 {vdd}
vdv dv 0 0
vdi di 0 0

.control
save v(xdut.vc) v(xdut.vocm) v(xdut.xcore.vxcm) v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.xcore.xap) v(xdut.xcore.xan) v(xdut.xcore.xbp) v(xdut.xcore.xbn)
save @n.xdut.xcore.xtriode.xmg1.nsg13_lv_nmos[vth] @n.xdut.xcore.xtriode.xmg2.nsg13_lv_nmos[vth]
tran 10n 3u
write levels.raw
.endc
.end
