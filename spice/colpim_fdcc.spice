* colpim_fdcc: fully differential current conveyor, one independent loop a side

.subckt colpim_fdcc_side vdd vss ya yb s vxcm x z vbp vbn vcn vfp vfn vcxp vcxn

* differential-difference input
xty ty vbp vdd vdd sg13_lv_pmos w=20u l=10u ng=5 $ 2.5 uA, five bias units, matched to xtx for the gain of 1
xtx tx vbp vdd vdd sg13_lv_pmos w=20u l=10u ng=5 $ matches xty
xya go ya ty ty sg13_lv_pmos w=36u l=4u ng=4 $ Y pair: 144 um2 for offset, weak inversion keeps the Y load near 0.4 pF
xyb d yb ty ty sg13_lv_pmos w=36u l=4u ng=4 $ Y pair
xxs d s tx tx sg13_lv_pmos w=36u l=4u ng=4 $ X pair, equal to the Y pair so the gain is set by matching
xxr go vxcm tx tx sg13_lv_pmos w=36u l=4u ng=4 $ X pair

* folded mirror load
* The output side folds through a cascode into gp, which keeps the pair drains off the gain node.
xmd d d vss vss sg13_lv_nmos w=36u l=4u ng=3 $ 144 um2, short L keeps the mirror pole near 5 MHz, low overdrive leaves the Y pair its headroom
xmg go d vss vss sg13_lv_nmos w=36u l=4u ng=3 $ matches xmd
xcg gp vcn go vss sg13_lv_nmos w=16u l=2u $ cascode, about 1 uA, holds go at the diode voltage

* class-AB control
* Both branches carry the same top current and the same sink, so their mismatch cancels.
xtd d vbp vdd vdd sg13_lv_pmos w=16u l=10u ng=4 $ 2 uA
xtg gp vbp vdd vdd sg13_lv_pmos w=16u l=10u ng=4 $ matches xtd
xsd d vbn vss vss sg13_lv_nmos w=6u l=20u $ about 1 uA, long L for output resistance at gn
xsg gn vbn vss vss sg13_lv_nmos w=6u l=20u $ matches xsd
xfp gn vfp gp vdd sg13_lv_pmos w=4u l=1u $ floating pair, replica in the vfp stack
xfn gp vfn gn vss sg13_lv_nmos w=2u l=1u $ floating pair, replica in the vfn stack

* X output and Z replica
xxp xpc gp vdd vdd sg13_lv_pmos w=10u l=1u ng=2 $ sources 30 uA at ss_cold, 20 um2 for the Z copy
xzp zpc gp vdd vdd sg13_lv_pmos w=10u l=1u ng=2 $ matches xxp
xxn xnc gn vss vss sg13_lv_nmos w=12u l=1.5u ng=2 $ sinks 30 uA with x at 0.225 V, 36 um2 for the Z copy
xzn znc gn vss vss sg13_lv_nmos w=12u l=1.5u ng=2 $ matches xxn
xxpc x vcxp xpc vdd sg13_lv_pmos w=20u l=0.5u ng=2 $ cascode holds both copies at the same drain voltage
xzpc z vcxp zpc vdd sg13_lv_pmos w=20u l=0.5u ng=2 $ matches xxpc
xxnc x vcxn xnc vss sg13_lv_nmos w=16u l=0.5u ng=2 $ cascode
xznc z vcxn znc vss sg13_lv_nmos w=16u l=0.5u ng=2 $ matches xxnc

* Miller compensation
xrc x xr vss rsil w=0.5u l=800u b=0 $ 10.8 kohm: its zero holds the X common-mode loop above 55 degrees with the drawn core's wiring
xcc xr gn cap_cmim w=30u l=30u $ about 1.4 pF, X loops cross near 3 MHz (common mode) and 1.7 MHz (differential) at tt
.ends colpim_fdcc_side

.subckt colpim_fdcc_open vdd vss y1 y2 vxcm xp xn zp zn ip in sp sn

* bias references
xpr ip ip vdd vdd sg13_lv_pmos w=16u l=10u ng=4 $ 2 uA, four 0.5 uA units
xnr in in vss vss sg13_lv_nmos w=4u l=4u ng=2 $ 2 uA

* class-AB bias stacks
xsn1 vfn ip vdd vdd sg13_lv_pmos w=6u l=10u $ 0.75 uA
xsn2 vfn vfn sn1 vss sg13_lv_nmos w=2u l=1u $ replica of xfn
xsn3 sn1 sn1 vss vss sg13_lv_nmos w=2.25u l=1.5u $ xxn scaled to 0.19, sets Iq near 6 uA
xsp1 vfp in vss vss sg13_lv_nmos w=1.5u l=4u $ 0.75 uA
xsp2 vfp vfp sp1 vdd sg13_lv_pmos w=4u l=1u $ replica of xfp
xsp3 sp1 sp1 vdd vdd sg13_lv_pmos w=1.875u l=1u $ xxp scaled to 0.19

* cascode gates
xcb1 vcn ip vdd vdd sg13_lv_pmos w=4u l=10u $ 0.5 uA
xcb2 vcn vcn cb vss sg13_lv_nmos w=8u l=2u $ replica of xcg at its density
xcb3 cb cb vss vss sg13_lv_nmos w=5u l=4u $ replica of xmd at its density, so go sits at the diode voltage
xcn1 vcxn ip vdd vdd sg13_lv_pmos w=4u l=10u $ 0.5 uA
xcn2 vcxn vcxn vss vss sg13_lv_nmos w=0.5u l=8u $ leaves about 0.17 V across xxn
xcp1 vcxp in vss vss sg13_lv_nmos w=1u l=4u $ 0.5 uA
xcp2 vcxp vcxp vdd vdd sg13_lv_pmos w=1u l=4u $ leaves about 0.16 V across xxp

* two X sides, each regulating its own output
xp vdd vss y1 y2 sp vxcm xp zp ip in vcn vfp vfn vcxp vcxn colpim_fdcc_side
xn vdd vss y2 y1 sn vxcm xn zn ip in vcn vfp vfn vcxp vcxn colpim_fdcc_side
.ends colpim_fdcc_open

.subckt colpim_fdcc vdd vss y1 y2 vxcm xp xn zp zn ip in
x1 vdd vss y1 y2 vxcm xp xn zp zn ip in xp xn colpim_fdcc_open
.ends colpim_fdcc
