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
* negative loop. The compensation caps feed the cascode source (cmfold), not cmo: a cap
* straight onto cmo ties the PMOS source gates to the outputs at 1 MHz, the sources then act as
* diodes from vdd and the output common mode follows a supply ripple. Through the cascode, cmo
* keeps its gate capacitance to vdd and follows the supply instead.
xmn_cmtail cmtail in vss vss sg13_lv_nmos w=24u l=5u $ runs in triode under the long pair, 1.7 to 2.9 uA over the corners
xmn_cmsense cmd centre cmtail vss sg13_lv_nmos w=1u l=48u $ low gm against the cascode's, which sets the phase margin
xmn_cmref cmfold vc cmtail vss sg13_lv_nmos w=1u l=48u $ matched to the sense device
* The cascode and the long reference device share the span from cmtail to cmo. At ss_hot the
* cascode drops into triode, and the loop keeps 61 degrees there.
xmn_cmcasc cmo vc cmfold vss sg13_lv_nmos w=32u l=0.5u $ wide, low impedance at cmfold for the compensation current
xmp_cmd cmd cmd vdd vdd sg13_lv_pmos w=1u l=1.2u $ small, keeps the pole at cmd far above the CM crossover
xmp_cmo cmo cmd vdd vdd sg13_lv_pmos w=1u l=1.2u $ mirror load
xc_comp1 centre cmfold cap_cmim w=30u l=30u $ with xc_comp2 about 1.9 pF, sets the CM crossover near 1 MHz
xc_comp2 centre cmfold cap_cmim w=20u l=20u $ second unit
xc_centre1 centre vss cap_cmim w=30u l=30u $ the centre carries no differential signal
xc_centre2 centre vss cap_cmim w=30u l=30u $ second unit, about 2.7 pF in all
* The caps on cmd slow the mirror half of the amplifier, so above a few hundred kHz only the
* reference side drives cmo. That halves the gm seen against the cascode and buys the margin.
xc_mirror1 cmd vdd cap_cmim w=30u l=30u $ to vdd, so the mirror gate follows a supply ripple
xc_mirror2 cmd vdd cap_cmim w=30u l=30u $ second unit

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
