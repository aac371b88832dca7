* colpim_att_v: voltage-port attenuator, gain 0.5, output common mode at vc

.subckt colpim_att_v_open vdd vss inp inn outp outn vc vxcm in cmo cmi

* bias mirror from the 2 uA input
xmn_bias in in vss vss sg13_lv_nmos w=12u l=5u $ unit at 2 uA, wide so the tails keep their headroom at ss_cold
xmn_tailp srcp in vss vss sg13_lv_nmos w=72u l=5u ng=6 $ 12 uA tail, six units
xmn_tailn srcn in vss vss sg13_lv_nmos w=72u l=5u ng=6 $ 12 uA tail, six units

* split-tail input pair, degenerated
* The pair is long and narrow because that keeps VGS - VDSAT high, which sets the drain margin at
* ff_hot with the drain at vc - 50 mV. Longer or denser devices take that margin from the tails.
xmn_inp outn inp srcp vss sg13_lv_nmos w=3u l=9u ng=3 $ 1 um fingers, 27 um2 for a 0.6 mV output offset
xmn_inn outp inn srcn vss sg13_lv_nmos w=3u l=9u ng=3 $ 1 um fingers, 27 um2 for a 0.6 mV output offset
xr_source srcp srcn vss rsil w=0.5u l=2260u b=0 $ 31 kohm, gain 0.49 with RL and the pair's 2/gm, centres k between ss_cold and ff_hot

* PMOS sources and loads
xmp_srcp outp cmi vdd vdd sg13_lv_pmos w=120u l=6u ng=12 $ 12 uA, low gm/I and 720 um2 so its mismatch stays small at the output
xmp_srcn outn cmi vdd vdd sg13_lv_pmos w=120u l=6u ng=12 $ 12 uA, low gm/I and 720 um2 so its mismatch stays small at the output
xr_loadp outp centre vss rsil w=0.5u l=1312u b=0 $ 18 kohm, full-scale steering 0.3 of the tail at ff_cold
xr_loadn outn centre vss rsil w=0.5u l=1312u b=0 $ 18 kohm, full-scale steering 0.3 of the tail at ff_cold

* common-mode amplifier
* The centre node goes to the diode side, so cmo follows it and the PMOS sources close a
* negative loop. The Miller caps from the centre node split the pole at cmo (about 10 pF of PMOS
* source gates) from the one at the outputs, which carry the MG gates (0.7 pF each).
xmn_cmtail cmtail in vss vss sg13_lv_nmos w=6u l=5u $ 1 uA, half a bias unit
xmn_cmsense cmd centre cmtail vss sg13_lv_nmos w=1u l=12u $ low gm on purpose, keeps the CM crossover low
xmn_cmref cmo vc cmtail vss sg13_lv_nmos w=1u l=12u $ matched to the sense device
xmp_cmd cmd cmd vdd vdd sg13_lv_pmos w=1u l=1.2u $ small, keeps the pole at cmd far above the CM crossover
xmp_cmo cmo cmd vdd vdd sg13_lv_pmos w=1u l=1.2u $ mirror load
xc_miller1 centre cmo cap_cmim w=26u l=26u $ three units, about 3 pF, the CM loop near 66 degrees
xc_miller2 centre cmo cap_cmim w=26u l=26u $ second unit
xc_miller3 centre cmo cap_cmim w=26u l=26u $ third unit
xc_centre1 centre vss cap_cmim w=26u l=26u $ slows the path through the Miller caps, the centre carries no differential signal
xc_centre2 centre vss cap_cmim w=26u l=26u $ second unit, about 2 pF in all

* VXCM replica of MG
* The sink runs in triode with its gate on the centre node, so its current scales with beta and
* the replica overdrive rises where VT is low, which holds vxcm inside its window at ff_hot.
xmn_replica vdd centre vxcm vss sg13_lv_nmos w=3.8u l=8u $ same L as MG, width sets MG overdrive near 0.25 V
xmn_sink vxcm centre vss vss sg13_lv_nmos w=1u l=10u $ about 3.7 uA at tt
xc_vxcm vxcm vss cap_cmim w=20u l=20u $ holds vxcm against gate kickback

.ends colpim_att_v_open

.subckt colpim_att_v vdd vss inp inn outp outn vc vxcm in
xopen vdd vss inp inn outp outn vc vxcm in cm cm colpim_att_v_open
.ends colpim_att_v
