* colpim_att_i: current-port attenuator, gain 0.125, output common mode near 0.1 V

.subckt colpim_att_i vdd vss inp inn outp outn ip

* bias mirror from the 2 uA output
xmp_bias ip ip vdd vdd sg13_lv_pmos w=24u l=6u $ one tail unit at 2 uA
xmp_tailp srcp ip vdd vdd sg13_lv_pmos w=240u l=6u ng=10 $ 20 uA at about 0.09 V overdrive, long L for output resistance
xmp_tailn srcn ip vdd vdd sg13_lv_pmos w=240u l=6u ng=10 $ 20 uA at about 0.09 V overdrive, long L for output resistance

* split-tail input pair, degenerated
xmp_inp outn inp srcp vdd sg13_lv_pmos w=40u l=1u ng=4 $ near weak inversion, low VSG leaves the tail its headroom
xmp_inn outp inn srcn vdd sg13_lv_pmos w=40u l=1u ng=4 $ near weak inversion, low VSG leaves the tail its headroom
xr_source srcp srcn vss rsil w=0.5u l=3628u b=0 $ 50 kohm, gain 0.125 with RL and 2/gm

* loads to vss
xr_loadp outp vss vss rsil w=0.5u l=291u b=0 $ 4 kohm, largest that keeps the Y-node pole up
xr_loadn outn vss vss rsil w=0.5u l=291u b=0 $ 4 kohm, largest that keeps the Y-node pole up

.ends colpim_att_i
