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

.control
save with_outp with_outn v(xwith.vc) v(xwith.vocm) v(xwith.xcore.vxcm) v(xwith.xcore.g1) v(xwith.xcore.g2) v(xwith.xcore.xbp) v(xwith.xcore.xbn) @n.xwith.xcore.xtriode.xmg2.nsg13_lv_nmos[vth]
save after_outp after_outn v(xafter.vc) v(xafter.vocm) v(xafter.xcore.vxcm) v(xafter.xcore.g1) v(xafter.xcore.g2) v(xafter.xcore.xbp) v(xafter.xcore.xbn) @n.xafter.xcore.xtriode.xmg2.nsg13_lv_nmos[vth]
save before_outp before_outn v(xbefore.vc) v(xbefore.vocm) v(xbefore.xcore.vxcm) v(xbefore.xcore.g1) v(xbefore.xcore.g2) v(xbefore.xcore.xbp) v(xbefore.xcore.xbn) @n.xbefore.xcore.xtriode.xmg2.nsg13_lv_nmos[vth]
* every node starts at 0 V, as it does before the supply ramp
tran 20n 45u 0 50n uic
write startup.raw
.endc
.end
