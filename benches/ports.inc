* both ports driven through 1 kohm, with the reference
vss vss 0 0
iref ibias vss dc 10u

* voltage port around 0.85 V
vcmv cmv 0 0.85
evp vps cmv dv 0 0.5
evn vns cmv dv 0 -0.5
rvp vps vinp 1k
rvn vns vinn 1k

* current port around 0.30 V
vcmi cmi 0 0.3
eip ips cmi di 0 0.5
ein ins cmi di 0 -0.5
rip ips iinp 1k
rin ins iinn 1k
