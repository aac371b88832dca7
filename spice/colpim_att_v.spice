* colpim_att_v: voltage-port attenuator, gain 0.5, output common mode at vc

.subckt colpim_att_v_open vdd vss inp inn outp outn vc vxcm in cmo cmi

* bias mirror from the 2 uA input
xmn_bias in in vss vss sg13_lv_nmos w=4u l=4u ng=2 $ 1 uA a finger
xmn_tailp srcp in vss vss sg13_lv_nmos w=26u l=4u ng=13 $ 13 uA tail, 13 fingers of the bias unit
xmn_tailn srcn in vss vss sg13_lv_nmos w=26u l=4u ng=13 $ 13 uA tail, 13 fingers of the bias unit

* split-tail input pair, degenerated
xmn_inp outn inp srcp vss sg13_lv_nmos w=8u l=0.13u ng=2 $ short L for its high VT, keeps the drain saturated at ff_hot
xmn_inn outp inn srcn vss sg13_lv_nmos w=8u l=0.13u ng=2 $ short L for its high VT, keeps the drain saturated at ff_hot
xr_source srcp srcn vss rsil w=0.5u l=4079u b=0 $ 56 kohm, keeps full-scale steering near 0.3 of the tail at ff_cold

* PMOS sources and loads
xmp_srcp outp cmi vdd vdd sg13_lv_pmos w=52u l=2u ng=4 $ 13 uA at about 0.1 V overdrive, long L for supply rejection
xmp_srcn outn cmi vdd vdd sg13_lv_pmos w=52u l=2u ng=4 $ 13 uA at about 0.1 V overdrive, long L for supply rejection
xr_loadp outp centre vss rsil w=0.5u l=1263u b=0 $ 17.3 kohm, gain 0.5 with RS and 2/gm
xr_loadn outn centre vss rsil w=0.5u l=1263u b=0 $ 17.3 kohm, gain 0.5 with RS and 2/gm

* common-mode amplifier
* The centre node goes to the diode side, so cmo follows it and the PMOS sources close a
* negative loop. The Miller cap from the centre node makes cmo the dominant pole.
xmn_cmtail cmtail in vss vss sg13_lv_nmos w=2u l=4u $ 1 uA, one bias unit
xmn_cmsense cmd centre cmtail vss sg13_lv_nmos w=1u l=6u $ low gm on purpose, keeps the CM crossover near 12 MHz
xmn_cmref cmo vc cmtail vss sg13_lv_nmos w=1u l=6u $ matched to the sense device
xmp_cmd cmd cmd vdd vdd sg13_lv_pmos w=4u l=2u $ mirror load
xmp_cmo cmo cmd vdd vdd sg13_lv_pmos w=4u l=2u $ mirror load
xc_miller centre cmo cap_cmim w=18u l=18u $ about 0.5 pF, sets the CM loop crossover

* VXCM replica of MG
* The sink runs in triode with its gate on the centre node, so its current scales with beta and
* the replica overdrive holds over temperature instead of falling as 1/sqrt(beta).
xmn_replica vdd centre vxcm vss sg13_lv_nmos w=2u l=4u $ same L as MG, narrow to save current
xmn_sink vxcm centre vss vss sg13_lv_nmos w=1u l=10u $ about 5 uA at tt, sets Vov0 near 0.23 V
xc_vxcm vxcm vss cap_cmim w=20u l=20u $ holds vxcm against gate kickback

cw_outp outp vss 20f $ wire load estimate
cw_outn outn vss 20f $ wire load estimate
cw_vxcm vxcm vss 50f $ wire load estimate
.ends colpim_att_v_open

.subckt colpim_att_v vdd vss inp inn outp outn vc vxcm in
xopen vdd vss inp inn outp outn vc vxcm in cm cm colpim_att_v_open
.ends colpim_att_v
