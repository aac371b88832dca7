* colpim_bias: reference mirrors and the VC and VOCM generators

.subckt colpim_bias_open vdd vss ibias vc vocm in_attv ip_atti ip_fdcca in_fdcca ip_fdccb in_fdccb
+ ip_tia in_tia tap gate ocm_tap ocm_gate

* PMOS reference, wide-swing cascode
xmp_ref pref ibias vdd vdd sg13_lv_pmos w=40u l=4u ng=10 $ 1 uA a finger, long L for output resistance
xmp_refc ibias vcasp pref vdd sg13_lv_pmos w=40u l=1u ng=10 $ low overdrive, sets only the drain of xmp_ref

* sourced outputs, 2 uA each
xmp_attv pattv ibias vdd vdd sg13_lv_pmos w=8u l=4u ng=2 $ two unit fingers of the reference
xmp_attvc in_attv vcasp pattv vdd sg13_lv_pmos w=8u l=1u ng=2 $ cascode unit
xmp_fdcca pfdcca ibias vdd vdd sg13_lv_pmos w=8u l=4u ng=2 $ two unit fingers of the reference
xmp_fdccac in_fdcca vcasp pfdcca vdd sg13_lv_pmos w=8u l=1u ng=2 $ cascode unit
xmp_fdccb pfdccb ibias vdd vdd sg13_lv_pmos w=8u l=4u ng=2 $ two unit fingers of the reference
xmp_fdccbc in_fdccb vcasp pfdccb vdd sg13_lv_pmos w=8u l=1u ng=2 $ cascode unit
xmp_tia ptia ibias vdd vdd sg13_lv_pmos w=8u l=4u ng=2 $ two unit fingers of the reference
xmp_tiac in_tia vcasp ptia vdd sg13_lv_pmos w=8u l=1u ng=2 $ cascode unit

* NMOS reference, fed from a cascoded 1 uA copy
xmp_nref pnref ibias vdd vdd sg13_lv_pmos w=4u l=4u $ one unit of the reference
xmp_nrefc nref vcasp pnref vdd sg13_lv_pmos w=4u l=1u $ cascode unit
xmn_ref nsrc nref vss vss sg13_lv_nmos w=2u l=6u $ one 2 um finger at 1 uA, about 0.12 V overdrive
xmn_refc nref vcasn nsrc vss sg13_lv_nmos w=2u l=1u $ low overdrive, sets only the drain of xmn_ref

* sunk outputs, 2 uA each
xmn_atti natti nref vss vss sg13_lv_nmos w=4u l=6u ng=2 $ two fingers of the NMOS reference
xmn_attic ip_atti vcasn natti vss sg13_lv_nmos w=4u l=1u ng=2 $ cascode copy
xmn_fdcca nfdcca nref vss vss sg13_lv_nmos w=4u l=6u ng=2 $ two fingers of the NMOS reference
xmn_fdccac ip_fdcca vcasn nfdcca vss sg13_lv_nmos w=4u l=1u ng=2 $ cascode copy
xmn_fdccb nfdccb nref vss vss sg13_lv_nmos w=4u l=6u ng=2 $ two fingers of the NMOS reference
xmn_fdccbc ip_fdccb vcasn nfdccb vss sg13_lv_nmos w=4u l=1u ng=2 $ cascode copy
xmn_tia ntia nref vss vss sg13_lv_nmos w=4u l=6u ng=2 $ two fingers of the NMOS reference
xmn_tiac ip_tia vcasn ntia vss sg13_lv_nmos w=4u l=1u ng=2 $ cascode copy

* cascode gate biases
* These branches hang from ibias without cascodes, so no state with every cascode off can hold.
xmp_casn vcasn ibias vdd vdd sg13_lv_pmos w=2u l=4u $ half a unit, accuracy not needed
xmn_casn vcasn vcasn vss vss sg13_lv_nmos w=1u l=48u $ weak diode, about 0.25 V across xmn_ref
xmn_casp vcasp vcasn vss vss sg13_lv_nmos w=1u l=48u $ copy of the vcasn diode
xmp_casp vcasp vcasp vdd vdd sg13_lv_pmos w=1u l=12u $ weak diode, about 0.25 V across xmp_ref

* VC generator
* vc = 3.22 V(tap) - 1.2 V(vc_narrow). The narrow fingers move further with process than the wide
* shunt, so the weights leave vc about 0.4 of MG's threshold shift, from 0.73 V at ff_hot to
* 0.80 V at ss_cold. The sink on the narrow branch offsets the rsil spread of the string current.
xmp_gen pgen ibias vdd vdd sg13_lv_pmos w=12u l=4u ng=3 $ 3 uA into the shunt and the string
xmp_genc vc vcasp pgen vdd sg13_lv_pmos w=12u l=1u ng=3 $ cascode unit
xmn_gen vc gate vss vss sg13_lv_nmos w=5u l=10u $ shunt at about 2.3 uA
xr_top1 vc vc_t1 vss rsil w=0.5u l=12022u b=0
xr_top2 vc_t1 vc_t2 vss rsil w=0.5u l=12022u b=0
xr_top3 vc_t2 vc_t3 vss rsil w=0.5u l=12022u b=0
xr_top4 vc_t3 tap vss rsil w=0.5u l=12022u b=0 $ 660 kohm in four
xr_bot1 tap vc_b1 vss rsil w=0.5u l=11840u b=0
xr_bot2 vc_b1 vc_b2 vss rsil w=0.5u l=11840u b=0
xr_bot3 vc_b2 vc_b3 vss rsil w=0.5u l=11840u b=0
xr_bot4 vc_b3 vss vss rsil w=0.5u l=11840u b=0 $ 650 kohm in four
xr_link1 tap vc_l1 vss rsil w=0.5u l=10018u b=0
xr_link2 vc_l1 vc_l2 vss rsil w=0.5u l=10018u b=0
xr_link3 vc_l2 vc_l3 vss rsil w=0.5u l=10018u b=0
xr_link4 vc_l3 vc_narrow vss rsil w=0.5u l=10018u b=0 $ 550 kohm in four, sets the weight of the narrow branch
xmp_genn pgenn ibias vdd vdd sg13_lv_pmos w=4u l=4u $ one unit
xmp_gennc vc_narrow vcasp pgenn vdd sg13_lv_pmos w=4u l=1u $ cascode unit
xmn_genn vc_narrow vc_narrow vss vss sg13_lv_nmos w=1.2u l=2u ng=8 $ 0.15 um fingers, eight of them for matching
xr_sink1 vc_narrow vc_s1 vss rsil w=0.5u l=10364u b=0
xr_sink2 vc_s1 vc_s2 vss rsil w=0.5u l=10364u b=0
xr_sink3 vc_s2 vc_s3 vss rsil w=0.5u l=10364u b=0
xr_sink4 vc_s3 vss vss rsil w=0.5u l=10364u b=0 $ 569 kohm in four, takes about 0.5 uA
xc_lead vc tap cap_cmim w=20u l=20u $ about 0.6 pF against the gate capacitance of xmn_gen
xc_vc1 vc vss cap_cmim w=30u l=30u $ supply ripple filter
xc_vc2 vc vss cap_cmim w=30u l=30u $ supply ripple filter
cw_vc vc vss 50f $ wire load estimate

* VOCM generator
* Narrow NMOS fingers (0.15 um) shift about 2.5 times as far as wide ones between the ss and ff
* corners, with a similar temperature slope. The string sets vocm = 3.98 V(ocm_tap) - 2.48
* V(ocm_narrow), in which both shifts cancel, and only resistor ratios enter. xr_ocm_sink draws
* part of the narrow branch's current so that the rsil spread of the string current cancels too.
xmp_ocm pocm ibias vdd vdd sg13_lv_pmos w=12u l=4u ng=3 $ 3 uA, xmn_ocm and the string
xmp_ocmc vocm vcasp pocm vdd sg13_lv_pmos w=12u l=1u ng=3 $ cascode unit
xmn_ocm vocm ocm_gate vss vss sg13_lv_nmos w=5u l=10u $ about 2.4 uA, below zero TC to match the narrow branch's slope
xr_ocm_top1 vocm ocm_t1 vss rsil w=0.5u l=9900u b=0
xr_ocm_top2 ocm_t1 ocm_t2 vss rsil w=0.5u l=9900u b=0
xr_ocm_top3 ocm_t2 ocm_tap vss rsil w=0.5u l=9900u b=0 $ 408 kohm in three, string current about 0.65 uA
xr_ocm_bot1 ocm_tap ocm_b1 vss rsil w=0.5u l=9814u b=0
xr_ocm_bot2 ocm_b1 ocm_b2 vss rsil w=0.5u l=9814u b=0
xr_ocm_bot3 ocm_b2 ocm_b3 vss rsil w=0.5u l=9814u b=0
xr_ocm_bot4 ocm_b3 ocm_b4 vss rsil w=0.5u l=9814u b=0
xr_ocm_bot5 ocm_b4 ocm_b5 vss rsil w=0.5u l=9814u b=0
xr_ocm_bot6 ocm_b5 vss vss rsil w=0.5u l=9814u b=0 $ 808 kohm in six
xr_ocm_link1 ocm_tap ocm_l1 vss rsil w=0.5u l=5995u b=0
xr_ocm_link2 ocm_l1 ocm_narrow vss rsil w=0.5u l=5995u b=0 $ 165 kohm, sets the weight of the narrow branch
xmp_ocmn pocmn ibias vdd vdd sg13_lv_pmos w=8u l=4u ng=2 $ two unit fingers of the reference
xmp_ocmnc ocm_narrow vcasp pocmn vdd sg13_lv_pmos w=8u l=1u ng=2 $ cascode unit
xmn_ocmn ocm_narrow ocm_narrow vss vss sg13_lv_nmos w=1.2u l=2u ng=8 $ 0.15 um fingers at 0.15 uA, eight of them for matching
xr_ocm_sink1 ocm_narrow ocm_s1 vss rsil w=0.5u l=6956u b=0
xr_ocm_sink2 ocm_s1 ocm_s2 vss rsil w=0.5u l=6956u b=0
xr_ocm_sink3 ocm_s2 vss vss rsil w=0.5u l=6956u b=0 $ 286 kohm, takes about 1 uA
xc_ocm_lead vocm ocm_tap cap_cmim w=20u l=20u $ about 0.6 pF, lifts the phase margin from 66 to 88 deg
xc_ocm vocm vss cap_cmim w=30u l=30u $ supply ripple filter
cw_vocm vocm vss 50f $ wire load estimate
.ends colpim_bias_open

.subckt colpim_bias vdd vss ibias vc vocm in_attv ip_atti ip_fdcca in_fdcca ip_fdccb in_fdccb
+ ip_tia in_tia
xopen vdd vss ibias vc vocm in_attv ip_atti ip_fdcca in_fdcca ip_fdccb in_fdccb ip_tia in_tia
+ tap tap ocm_tap ocm_tap colpim_bias_open
.ends colpim_bias
