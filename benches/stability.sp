* Colpim loop gains by Tian's method at every break point
.include spice/colpim_bias.spice
.include spice/colpim_tia.spice
.include benches/ports.inc
vdd vdd 0 {vdd}
vdv dv 0 0
vdi di 0 0

* The channel joined from its open leaves, as colpim_channel, colpim_core and colpim_bias join them,
* with a probe in each break: series voltage injection vt (driver side l), ammeter vm (load side r),
* shunt ii. A test checks that this wiring stays equal to the channel's.
xbias vdd vss ibias vc vocm in_attv ip_atti ip_fdcca in_fdcca ip_fdccb in_fdccb ip_tia in_tia bg_lp bg_rp bo_lp bo_rp colpim_bias_open
xcore vdd vss vinp vinn iinp iinn og_lp og_ln vc in_attv ip_atti ip_fdcca in_fdcca ip_fdccb in_fdccb
+ fa_lp fa_ln fb_lp fb_ln fa_rp fa_rn fb_rp fb_rn av_lp av_rp colpim_core_open
xtia vdd vss og_lp og_ln outp outn vocm ip_tia in_tia og_rp og_rn oc_lp oc_rp om_rp om_rn om_lp om_ln colpim_tia_open
cloadp outp vss 1p
cloadn outn vss 1p

* wire load estimate, as in the channel
cw_zp og_lp vss 20f
cw_zn og_ln vss 20f
cw_vc vc vss 20f
cw_vocm vocm vss 20f

* Starting guesses for the operating point, which every ac analysis solves again. Without them the
* extracted core needs source stepping, about 90 s a run.
.nodeset v(vc)=0.77 v(vocm)=0.6 v(outp)=0.6 v(outn)=0.6 v(og_lp)=0.6 v(og_ln)=0.6
+ v(fa_lp)=0.31 v(fa_ln)=0.31 v(fb_lp)=0.31 v(fb_ln)=0.31 v(xcore.vxcm)=0.31
+ v(xcore.g1)=0.77 v(xcore.g2)=0.77 v(xcore.y1)=0.08 v(xcore.y2)=0.08

* probes: VC and VOCM generators, FDCC A X, FDCC B X, att_v CM, OTA input, CMFB, Miller
vt_bg_p bg_jp bg_lp dc 0 ac 0
vm_bg_p bg_jp bg_rp dc 0
ii_bg_p 0 bg_jp dc 0 ac 0

vt_bo_p bo_jp bo_lp dc 0 ac 0
vm_bo_p bo_jp bo_rp dc 0
ii_bo_p 0 bo_jp dc 0 ac 0

vt_fa_p fa_jp fa_lp dc 0 ac 0
vm_fa_p fa_jp fa_rp dc 0
ii_fa_p 0 fa_jp dc 0 ac 0
vt_fa_n fa_jn fa_ln dc 0 ac 0
vm_fa_n fa_jn fa_rn dc 0
ii_fa_n 0 fa_jn dc 0 ac 0

vt_fb_p fb_jp fb_lp dc 0 ac 0
vm_fb_p fb_jp fb_rp dc 0
ii_fb_p 0 fb_jp dc 0 ac 0
vt_fb_n fb_jn fb_ln dc 0 ac 0
vm_fb_n fb_jn fb_rn dc 0
ii_fb_n 0 fb_jn dc 0 ac 0

vt_av_p av_jp av_lp dc 0 ac 0
vm_av_p av_jp av_rp dc 0
ii_av_p 0 av_jp dc 0 ac 0

vt_og_p og_jp og_lp dc 0 ac 0
vm_og_p og_jp og_rp dc 0
ii_og_p 0 og_jp dc 0 ac 0
vt_og_n og_jn og_ln dc 0 ac 0
vm_og_n og_jn og_rn dc 0
ii_og_n 0 og_jn dc 0 ac 0

vt_oc_p oc_jp oc_lp dc 0 ac 0
vm_oc_p oc_jp oc_rp dc 0
ii_oc_p 0 oc_jp dc 0 ac 0

vt_om_p om_jp om_lp dc 0 ac 0
vm_om_p om_jp om_rp dc 0
ii_om_p 0 om_jp dc 0 ac 0
vt_om_n om_jn om_ln dc 0 ac 0
vm_om_n om_jn om_rn dc 0
ii_om_n 0 om_jn dc 0 ac 0

.control
* every loop at zero input, then with +0.2 V on both ports
foreach state zero full
  * VC generator
  alter vt_bg_p acmag = 1
  ac dec 20 100 10g
  write stab_bias_vc_{$state}_v.raw v(bg_lp) v(bg_jp) i(vt_bg_p) i(vm_bg_p)
  alter vt_bg_p acmag = 0
  alter ii_bg_p acmag = 1
  ac dec 20 100 10g
  write stab_bias_vc_{$state}_i.raw v(bg_lp) v(bg_jp) i(vt_bg_p) i(vm_bg_p)
  alter ii_bg_p acmag = 0

  * VOCM generator
  alter vt_bo_p acmag = 1
  ac dec 20 100 10g
  write stab_bias_vocm_{$state}_v.raw v(bo_lp) v(bo_jp) i(vt_bo_p) i(vm_bo_p)
  alter vt_bo_p acmag = 0
  alter ii_bo_p acmag = 1
  ac dec 20 100 10g
  write stab_bias_vocm_{$state}_i.raw v(bo_lp) v(bo_jp) i(vt_bo_p) i(vm_bo_p)
  alter ii_bo_p acmag = 0

  * fdcc A, differential and common mode
  alter vt_fa_p acmag = 0.5
  alter vt_fa_n acmag = -0.5
  ac dec 20 100 10g
  write stab_fdcc_a_x_dm_{$state}_v.raw v(fa_lp) v(fa_ln) v(fa_jp) v(fa_jn) i(vt_fa_p) i(vt_fa_n) i(vm_fa_p) i(vm_fa_n)
  alter vt_fa_n acmag = 0.5
  ac dec 20 100 10g
  write stab_fdcc_a_x_cm_{$state}_v.raw v(fa_lp) v(fa_ln) v(fa_jp) v(fa_jn) i(vt_fa_p) i(vt_fa_n) i(vm_fa_p) i(vm_fa_n)
  alter vt_fa_p acmag = 0
  alter vt_fa_n acmag = 0
  alter ii_fa_p acmag = 0.5
  alter ii_fa_n acmag = -0.5
  ac dec 20 100 10g
  write stab_fdcc_a_x_dm_{$state}_i.raw v(fa_lp) v(fa_ln) v(fa_jp) v(fa_jn) i(vt_fa_p) i(vt_fa_n) i(vm_fa_p) i(vm_fa_n)
  alter ii_fa_n acmag = 0.5
  ac dec 20 100 10g
  write stab_fdcc_a_x_cm_{$state}_i.raw v(fa_lp) v(fa_ln) v(fa_jp) v(fa_jn) i(vt_fa_p) i(vt_fa_n) i(vm_fa_p) i(vm_fa_n)
  alter ii_fa_p acmag = 0
  alter ii_fa_n acmag = 0

  * fdcc B, differential and common mode
  alter vt_fb_p acmag = 0.5
  alter vt_fb_n acmag = -0.5
  ac dec 20 100 10g
  write stab_fdcc_b_x_dm_{$state}_v.raw v(fb_lp) v(fb_ln) v(fb_jp) v(fb_jn) i(vt_fb_p) i(vt_fb_n) i(vm_fb_p) i(vm_fb_n)
  alter vt_fb_n acmag = 0.5
  ac dec 20 100 10g
  write stab_fdcc_b_x_cm_{$state}_v.raw v(fb_lp) v(fb_ln) v(fb_jp) v(fb_jn) i(vt_fb_p) i(vt_fb_n) i(vm_fb_p) i(vm_fb_n)
  alter vt_fb_p acmag = 0
  alter vt_fb_n acmag = 0
  alter ii_fb_p acmag = 0.5
  alter ii_fb_n acmag = -0.5
  ac dec 20 100 10g
  write stab_fdcc_b_x_dm_{$state}_i.raw v(fb_lp) v(fb_ln) v(fb_jp) v(fb_jn) i(vt_fb_p) i(vt_fb_n) i(vm_fb_p) i(vm_fb_n)
  alter ii_fb_n acmag = 0.5
  ac dec 20 100 10g
  write stab_fdcc_b_x_cm_{$state}_i.raw v(fb_lp) v(fb_ln) v(fb_jp) v(fb_jn) i(vt_fb_p) i(vt_fb_n) i(vm_fb_p) i(vm_fb_n)
  alter ii_fb_p acmag = 0
  alter ii_fb_n acmag = 0

  * att_v common mode
  alter vt_av_p acmag = 1
  ac dec 20 100 10g
  write stab_att_v_cm_{$state}_v.raw v(av_lp) v(av_jp) i(vt_av_p) i(vm_av_p)
  alter vt_av_p acmag = 0
  alter ii_av_p acmag = 1
  ac dec 20 100 10g
  write stab_att_v_cm_{$state}_i.raw v(av_lp) v(av_jp) i(vt_av_p) i(vm_av_p)
  alter ii_av_p acmag = 0

  * OTA differential loop through RF
  alter vt_og_p acmag = 0.5
  alter vt_og_n acmag = -0.5
  ac dec 20 100 10g
  write stab_ota_dm_{$state}_v.raw v(og_lp) v(og_ln) v(og_jp) v(og_jn) i(vt_og_p) i(vt_og_n) i(vm_og_p) i(vm_og_n)
  alter vt_og_p acmag = 0
  alter vt_og_n acmag = 0
  alter ii_og_p acmag = 0.5
  alter ii_og_n acmag = -0.5
  ac dec 20 100 10g
  write stab_ota_dm_{$state}_i.raw v(og_lp) v(og_ln) v(og_jp) v(og_jn) i(vt_og_p) i(vt_og_n) i(vm_og_p) i(vm_og_n)
  alter ii_og_p acmag = 0
  alter ii_og_n acmag = 0

  * CMFB
  alter vt_oc_p acmag = 1
  ac dec 20 100 10g
  write stab_cmfb_{$state}_v.raw v(oc_lp) v(oc_jp) i(vt_oc_p) i(vm_oc_p)
  alter vt_oc_p acmag = 0
  alter ii_oc_p acmag = 1
  ac dec 20 100 10g
  write stab_cmfb_{$state}_i.raw v(oc_lp) v(oc_jp) i(vt_oc_p) i(vm_oc_p)
  alter ii_oc_p acmag = 0

  * Miller loops, differential
  alter vt_om_p acmag = 0.5
  alter vt_om_n acmag = -0.5
  ac dec 20 100 10g
  write stab_miller_dm_{$state}_v.raw v(om_lp) v(om_ln) v(om_jp) v(om_jn) i(vt_om_p) i(vt_om_n) i(vm_om_p) i(vm_om_n)
  alter vt_om_p acmag = 0
  alter vt_om_n acmag = 0
  alter ii_om_p acmag = 0.5
  alter ii_om_n acmag = -0.5
  ac dec 20 100 10g
  write stab_miller_dm_{$state}_i.raw v(om_lp) v(om_ln) v(om_jp) v(om_jn) i(vt_om_p) i(vt_om_n) i(vm_om_p) i(vm_om_n)
  alter ii_om_p acmag = 0
  alter ii_om_n acmag = 0

  alter vdv dc = 0.2
  alter vdi dc = 0.2
end
.endc
.end
