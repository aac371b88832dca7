* Colpim four-quadrant staircase
.include spice/colpim_core.spice
.include spice/colpim_channel.spice
.include benches/drive.inc
vdd vdd 0 {vdd}

* zero, then (+,+) (+,-) (-,+) (-,-) for 2 us each
vdv dv 0 pwl(0 0 3u 0 3.01u 0.2 7u 0.2 7.01u -0.2)
vdi di 0 pwl(0 0 3u 0 3.01u 0.2 5u 0.2 5.01u -0.2 7u -0.2 7.01u 0.2 9u 0.2 9.01u -0.2)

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

* att_v input device at +0.2 V: a bench copy of xmn_inp, whose gate sits at 0.95 V and drain at VC - 50 mV
e_attv_g attv_g 0 vinp 0 1
e_attv_d attv_d 0 xdut.xcore.xopen.g2 0 1
* The source node is xattv.srcp in the schematic and xattv_srcp in the extracted leaf. The name
* that does not exist becomes a free node, which its 1 Tohm holds at 0 V, so the sum reads either.
r_attv_schematic xdut.xcore.xopen.xattv.srcp 0 1t
r_attv_extracted xdut.xcore.xopen.xattv_srcp 0 1t
e_attv_s attv_s 0 vol='v(xdut.xcore.xopen.xattv.srcp) + v(xdut.xcore.xopen.xattv_srcp)'
xattv_probe attv_d attv_g attv_s 0 sg13_lv_nmos w=3u l=9u ng=3

.control
save v(outp) v(outn) v(xdut.xcore.xopen.g1) v(xdut.xcore.xopen.g2) v(xdut.xcore.xap) v(xdut.xcore.xan) v(xdut.xcore.xbp) v(xdut.xcore.xbn)
save @n.xmg1_probe.nsg13_lv_nmos[vth] @n.xmg2_probe.nsg13_lv_nmos[vth]
save @n.xattv_probe.nsg13_lv_nmos[vds] @n.xattv_probe.nsg13_lv_nmos[vdss]
tran 10n 11u
write function.raw
.endc
.end
