* Colpim start-up from a vdd ramp, reference with, after and before vdd
.include spice/colpim_core.spice
.include spice/colpim_channel.spice
vss vss 0 0
vdd vdd 0 pwl(0 0 5u {vdd})

* both ports held at +0.2 V
vps vps 0 0.95
vns vns 0 0.75
vpi ips 0 0.4
vni ins 0 0.2

* The reference source stops sinking at about -0.6 V, as a real mirror output would, so a
* reference that is on before vdd cannot drag ibias to an unbounded voltage.
.model refclamp d(is=1e-15)
dwith vss with_ibias refclamp
dafter vss after_ibias refclamp
dbefore vss before_ibias refclamp

* reference ramps with vdd
iwith with_ibias vss pwl(0 0 5u 10u)
rwithvp vps with_vinp 1k
rwithvn vns with_vinn 1k
rwithip ips with_iinp 1k
rwithin ins with_iinn 1k
xwith vdd vss with_ibias with_vinp with_vinn with_iinp with_iinn with_outp with_outn colpim_channel
cwithp with_outp vss 1p
cwithn with_outn vss 1p

* reference 10 us after vdd
iafter after_ibias vss pwl(0 0 15u 0 15.01u 10u)
raftervp vps after_vinp 1k
raftervn vns after_vinn 1k
rafterip ips after_iinp 1k
rafterin ins after_iinn 1k
xafter vdd vss after_ibias after_vinp after_vinn after_iinp after_iinn after_outp after_outn colpim_channel
cafterp after_outp vss 1p
caftern after_outn vss 1p

* reference before vdd
ibefore before_ibias vss dc 10u
rbeforevp vps before_vinp 1k
rbeforevn vns before_vinn 1k
rbeforeip ips before_iinp 1k
rbeforein ins before_iinn 1k
xbefore vdd vss before_ibias before_vinp before_vinn before_iinp before_iinn before_outp before_outn colpim_channel
cbeforep before_outp vss 1p
cbeforen before_outn vss 1p

* MG threshold probes: bench copies of MG2 held at the real devices' terminal voltages,
* because device names inside an extracted core are not kept
e_with_mg2_g with_mg2_g 0 xwith.xcore.xopen.g2 0 1
e_with_mg2_d with_mg2_d 0 xwith.xcore.xbp 0 1
e_with_mg2_s with_mg2_s 0 xwith.xcore.xbn 0 1
xwith_mg2_probe with_mg2_d with_mg2_g with_mg2_s 0 sg13_lv_nmos w=8u l=8u
e_after_mg2_g after_mg2_g 0 xafter.xcore.xopen.g2 0 1
e_after_mg2_d after_mg2_d 0 xafter.xcore.xbp 0 1
e_after_mg2_s after_mg2_s 0 xafter.xcore.xbn 0 1
xafter_mg2_probe after_mg2_d after_mg2_g after_mg2_s 0 sg13_lv_nmos w=8u l=8u
e_before_mg2_g before_mg2_g 0 xbefore.xcore.xopen.g2 0 1
e_before_mg2_d before_mg2_d 0 xbefore.xcore.xbp 0 1
e_before_mg2_s before_mg2_s 0 xbefore.xcore.xbn 0 1
xbefore_mg2_probe before_mg2_d before_mg2_g before_mg2_s 0 sg13_lv_nmos w=8u l=8u

.control
save with_outp with_outn v(xwith.vc) v(xwith.vocm) v(xwith.xcore.xopen.vxcm) v(xwith.xcore.xopen.g1) v(xwith.xcore.xopen.g2) v(xwith.xcore.xbp) v(xwith.xcore.xbn) @n.xwith_mg2_probe.nsg13_lv_nmos[vth]
save after_outp after_outn v(xafter.vc) v(xafter.vocm) v(xafter.xcore.xopen.vxcm) v(xafter.xcore.xopen.g1) v(xafter.xcore.xopen.g2) v(xafter.xcore.xbp) v(xafter.xcore.xbn) @n.xafter_mg2_probe.nsg13_lv_nmos[vth]
save before_outp before_outn v(xbefore.vc) v(xbefore.vocm) v(xbefore.xcore.xopen.vxcm) v(xbefore.xcore.xopen.g1) v(xbefore.xcore.xopen.g2) v(xbefore.xcore.xbp) v(xbefore.xcore.xbn) @n.xbefore_mg2_probe.nsg13_lv_nmos[vth]
* every node starts at 0 V, as it does before the supply ramp
tran 20n 45u 0 50n uic
write startup.raw
.endc
.end
