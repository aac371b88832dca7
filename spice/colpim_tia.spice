* colpim_tia: fully differential transimpedance stage

.subckt colpim_tia_open vdd vss inp inn outp outn vocm ip in gp gn cmo cmi fp fn cp cn

* bias references
xm_refp ip ip vdd vdd sg13_lv_pmos w=4u l=1u $ unit for the top mirrors, 0.1 V overdrive at 2 uA
xm_refn in in vss vss sg13_lv_nmos w=2u l=2u $ unit for every NMOS mirror, same L for ratio accuracy

* cascode gate bias
xm_vcp vcp vcp vdd vdd sg13_lv_pmos w=1u l=4u $ weak diode sets about 0.16 V across the top sources
xm_vcp_bias vcp in vss vss sg13_lv_nmos w=1u l=2u $ 1 uA
xm_vcn vcn vcn vss vss sg13_lv_nmos w=0.5u l=10u $ weak diode sets about 0.18 V across the bottom sources
xm_vcn_bias vcn ip vdd vdd sg13_lv_pmos w=2u l=1u $ 1 uA

* class-AB bias stacks
xm_stackp1 stackp stackp vdd vdd sg13_lv_pmos w=2u l=0.3u $ output PMOS replica
xm_stackp2 vabp vabp stackp vdd sg13_lv_pmos w=2u l=0.5u $ replica of xm_flpp
xm_stackp_bias vabp in vss vss sg13_lv_nmos w=1.55u l=2u $ about 1.5 uA, sets the output idle current
xm_stackn1 stackn stackn vss vss sg13_lv_nmos w=1.5u l=0.4u $ output NMOS replica
xm_stackn2 vabn vabn stackn vss sg13_lv_nmos w=1u l=0.5u $ replica of xm_flnp
xm_stackn_bias vabn ip vdd vdd sg13_lv_pmos w=3.1u l=1u $ about 1.5 uA, matches xm_stackp_bias

* input pair and tail
xm_tail tail in vss vss sg13_lv_nmos w=8u l=2u ng=4 $ 8 uA
xm_inp foldp gp tail vss sg13_lv_nmos w=20u l=1u ng=4 $ pair: 20 um2 keeps sigma(Vos) near 2 mV, 0.05 pF gate
xm_inn foldn gn tail vss sg13_lv_nmos w=20u l=1u ng=4 $ pair
* The two small devices take the tail current when the inputs fall below vocm, so the
* stage cannot latch with both outputs at vss. At 0.6 V input they carry about 0.1 uA.
xm_stealp foldp vocm tail vss sg13_lv_nmos w=1u l=1u $ 1/20 of the pair
xm_stealn foldn vocm tail vss sg13_lv_nmos w=1u l=1u $ 1/20 of the pair

* folded cascode, side p
xm_topp foldp ip vdd vdd sg13_lv_pmos w=11.2u l=1u ng=2 $ fixed 5.2 uA, two thirds of the top current
xm_cmfp foldp cmi vdd vdd sg13_lv_pmos w=3u l=0.5u ng=3 $ CMFB share 2.6 uA, short L keeps the cmo pole high
xm_casp fp vcp foldp vdd sg13_lv_pmos w=4u l=0.5u $ 3.7 uA
xm_flpp sinkp vabp fp vdd sg13_lv_pmos w=2u l=0.5u $ floating class-AB control
xm_flnp fp vabn sinkp vss sg13_lv_nmos w=1u l=0.5u $ floating class-AB control
xm_casnp sinkp vcn botp vss sg13_lv_nmos w=2u l=0.5u $ 3.7 uA
xm_botp botp in vss vss sg13_lv_nmos w=4u l=2u ng=2 $ 3.7 uA, 16 um2 for matching

* folded cascode, side n
xm_topn foldn ip vdd vdd sg13_lv_pmos w=11.2u l=1u ng=2 $ matches xm_topp
xm_cmfn foldn cmi vdd vdd sg13_lv_pmos w=3u l=0.5u ng=3 $ matches xm_cmfp
xm_casn fn vcp foldn vdd sg13_lv_pmos w=4u l=0.5u $ matches xm_casp
xm_flpn sinkn vabp fn vdd sg13_lv_pmos w=2u l=0.5u $ matches xm_flpp
xm_flnn fn vabn sinkn vss sg13_lv_nmos w=1u l=0.5u $ matches xm_flnp
xm_casnn sinkn vcn botn vss sg13_lv_nmos w=2u l=0.5u $ matches xm_casnp
xm_botn botn in vss vss sg13_lv_nmos w=4u l=2u ng=2 $ matches xm_botp

* class-AB output
* Short L keeps the gate capacitance on fp/fn small, which sets the Miller loop's second pole.
* Below 0.3 um the threshold rises and the quiescent current collapses at ss_cold, 1.09 V.
xm_outpp outp fp vdd vdd sg13_lv_pmos w=16u l=0.3u ng=8 $ 8 x stack, 14 uA quiescent
xm_outnp outp sinkp vss vss sg13_lv_nmos w=12u l=0.4u ng=4 $ 8 x stack
xm_outpn outn fn vdd vdd sg13_lv_pmos w=16u l=0.3u ng=8 $ matches xm_outpp
xm_outnn outn sinkn vss vss sg13_lv_nmos w=12u l=0.4u ng=4 $ matches xm_outnp

* Miller compensation
* The nulling resistor is well above 1/gm of the output stage on purpose. Its left-half-plane
* zero buys phase at the cold corners; a longer one costs Miller loop margin at ss_hot.
xr_zp outp zp vss rsil w=0.5u l=2000u b=0 $ 26.9 kohm, its zero holds the OTA loop above 55 degrees at ss_cold with fast resistors and the drawn core's Z wiring
xc_cp cp zp cap_cmim w=20.5u l=20.5u $ 0.63 pF, OTA loop crossing near 9 MHz at tt with the drawn core
xr_zn outn zn vss rsil w=0.5u l=2000u b=0 $ matches xr_zp
xc_cn cn zn cap_cmim w=20.5u l=20.5u $ matches xc_cp

* feedback network
xr_fp1 inp rfp vss rsil w=0.5u l=2879u b=0 $ RF, two halves of 38.8 kohm
xr_fp2 rfp outn vss rsil w=0.5u l=2879u b=0
xc_fp inp outn cap_cmim w=11.5u l=11.5u $ 0.2 pF, RF-Cf pole near 10 MHz typical, keeps the OTA loop above 60 degrees
xr_fn1 inn rfn vss rsil w=0.5u l=2879u b=0 $ matches xr_fp1
xr_fn2 rfn outp vss rsil w=0.5u l=2879u b=0
xc_fn inn outp cap_cmim w=11.5u l=11.5u $ matches xc_fp

* common-mode feedback
* Each sense resistor has a cap_cmim across it. The caps keep cms at the output common mode well
* above the pole that the rsil substrate capacitance (about 0.05 fF a square) puts at cms, so the
* resistors can be 40 kohm and draw only 6 uA a side at ss_cold full swing.
xr_sp outp cms vss rsil w=0.5u l=2950u b=0 $ 40 kohm
xc_sp outp cms cap_cmim w=10u l=10u $ 0.15 pF
xr_sn outn cms vss rsil w=0.5u l=2950u b=0 $ matches xr_sp
xc_sn outn cms cap_cmim w=10u l=10u $ matches xc_sp
xm_cmtail cmtail in vss vss sg13_lv_nmos w=2u l=2u $ 2 uA
xm_cmsense cmo cms cmtail vss sg13_lv_nmos w=2u l=6u $ long L keeps the CMFB crossover near 4 MHz at 21 dB of loop gain
xm_cmref cmdump vocm cmtail vss sg13_lv_nmos w=2u l=6u $ matches xm_cmsense
xm_cmload cmo cmo vdd vdd sg13_lv_pmos w=1u l=0.5u $ 1:3 into xm_cmfp and xm_cmfn
xm_cmdump cmdump cmdump vdd vdd sg13_lv_pmos w=1u l=0.5u $ keeps the pair symmetric

.ends colpim_tia_open

.subckt colpim_tia vdd vss inp inn outp outn vocm ip in
xopen vdd vss inp inn outp outn vocm ip in inp inn cmfb cmfb firstp firstn firstp firstn colpim_tia_open
.ends colpim_tia
