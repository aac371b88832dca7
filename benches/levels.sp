* Colpim bias levels at zero inputs
.include spice/colpim_core.spice
.include spice/colpim_channel.spice
.include benches/drive.inc
vdd vdd 0 {vdd}
vdv dv 0 0
vdi di 0 0

* MG threshold probes: bench copies of MG1 and MG2 held at the real devices' terminal voltages,
* because device names inside an extracted core are not kept
e_mg1_g mg1_g 0 xdut.xcore.xopen.g1 0 1
e_mg1_d mg1_d 0 xdut.xcore.xap 0 1
e_mg1_s mg1_s 0 xdut.xcore.xan 0 1
xmg1_probe mg1_d mg1_g mg1_s 0 sg13_lv_nmos w=8u l=8u
e_mg2_g mg2_g 0 xdut.xcore.xopen.g2 0 1
e_mg2_d mg2_d 0 xdut.xcore.xbp 0 1
e_mg2_s mg2_s 0 xdut.xcore.xbn 0 1
xmg2_probe mg2_d mg2_g mg2_s 0 sg13_lv_nmos w=8u l=8u

.control
save v(xdut.vc) v(xdut.vocm) v(xdut.xcore.xopen.vxcm) v(xdut.xcore.xopen.g1) v(xdut.xcore.xopen.g2) v(xdut.xcore.xap) v(xdut.xcore.xan) v(xdut.xcore.xbp) v(xdut.xcore.xbn)
save @n.xmg1_probe.nsg13_lv_nmos[vth] @n.xmg2_probe.nsg13_lv_nmos[vth]
tran 10n 3u
write levels.raw
.endc
.end
