# Colpim

Colpim is a fully differential four-quadrant analog multiplier channel in IHP SG13G2. It forms the
instantaneous phase power of a motor-drive controller from its voltage-sense and current-sense
signals: V(outp) - V(outn) = k (V(vinp) - V(vinn)) (V(iinp) - V(iinn)), with k = 7.5 /V nominal, so
0.2 V differential on each port gives 0.3 V differential out around 0.6 V. It runs from a 1.14 to
1.26 V supply shared with PWM logic, over -40 to 105 C, and is built from sg13_lv MOS devices, rsil
resistors and cap_cmim capacitors only.

The core follows the attenuator-plus-FDCC triode multiplier of "A New Low-Voltage CMOS Four-Quadrant
Analog Multiplier" (Song Shuxiang and Cao Caikai, Electronic Engineer, 2005, sections 1.1 to 1.3),
moved from a split supply to one low-voltage supply.

## Block diagram

```
vinp/vinn (0.85 V CM) -> att_v (NMOS, gain 0.5) ----> g1/g2 (VC +- 50 mV) -> MG1, MG2 gates
iinp/iinn (0.30 V CM) -> att_i (PMOS, gain 0.125) --> y1/y2 ---------------> FDCC A and FDCC B Y inputs
FDCC A: X across MG1       FDCC B: X across MG2, its Z crossed onto A's Z
Z sum (I_MG1 - I_MG2) -> TIA (folded cascode, class-AB output, RF) -> outp/outn (0.6 V CM)
bias: ibias takes a 10 uA current sink to vss -> 2 uA references to every block, VC and VOCM
```

Each FDCC forces its X terminals to VXCM +- (Y1 - Y2), so both triode devices (MG1 and MG2, W/L = 1)
see the same drain-source voltage vx. Each FDCC's Z outputs copy its own X currents, and B's are
crossed onto A's at the TIA inputs, so the TIA takes I_MG1 - I_MG2 = beta (VG1 - VG2) vx, in which VC,
VXCM and the threshold voltage cancel. Both X outputs carry alike loads, so their tracking errors
cancel to a common gain error. The TIA holds its inputs as virtual grounds and turns that current
into voltage through RF (77.6 kohm a side).

| Block | File | Ports |
|---|---|---|
| bias | spice/colpim_bias.spice | vdd vss ibias vc vocm, eight 2 uA references; ibias takes a 10 uA current sink to vss |
| att_v | spice/colpim_att_v.spice | vdd vss inp inn outp outn vc vxcm in |
| att_i | spice/colpim_att_i.spice | vdd vss inp inn outp outn ip |
| fdcc | spice/colpim_fdcc.spice | vdd vss y1 y2 vxcm xp xn zp zn ip in |
| triode | spice/colpim_triode.spice | xap xan xbp xbn g1 g2 vss |
| core, open leaf | spice/colpim_core_open.spice | att_v, att_i, two FDCCs, triode pair, each inner loop broken at a pin pair |
| core | spice/colpim_core.spice | the open leaf with every break joined, the drawn product cell |
| tia | spice/colpim_tia.spice | vdd vss inp inn outp outn vocm ip in |
| channel | spice/colpim_channel.spice | vdd vss ibias vinp vinn iinp iinn outp outn |

Blocks whose loop closes inside them hold an open leaf (`*_open`) with the loop's break point as ports,
and a top that joins it, so the stability bench measures every loop between leaves.

## Results

Every figure in the first table comes from `signoff run signoff/colpim.toml` (SIGNOFF OPEN) on the
schematic netlists, at the five locked corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) and, for the
mismatch rows, 30 fixed-seed samples at tt. The core leaf is still simulated from its schematic there,
without wire loads, because the 30-sample benches on the drawn core's extraction would take CI far too
long (see signoff/pending). The stability bench runs on the extracted leaf in signoff/core.toml, below.
The table is the one that run leaves in build/signoff/colpim/spec/table.md, except that the ripple
rows' status also gives the extracted core's result from the single runs below. Rows that miss are
listed with their reasons in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Nonlinearity, both inputs swept over +-0.2 V, after the best-fit bilinear surface | at most 1 | 0.74017 | %FS | ss_hot | 0.29317 | 0.74017 | met on the schematic |
| -3 dB bandwidth of each port, the other port at full scale | at least 3 | 0.88764 | MHz | ss_hot | 0.88764 | 5.9452 | missed on the schematic |
| Output offset at zero inputs before trim, mean +- 3 sigma | at least -15, at most 15 | 48.455 | %FS | tt, 3sigma of 30 samples | -41.86 | 48.455 | missed on the schematic |
| Feedthrough of a full-scale 100 kHz sine with the other input at zero, worse port, mean + 3 sigma of the amplitude (10 %FS is -20 dBFS) | at most 10 | 9.3772 | %FS | tt, 3sigma of 30 samples | -2.5686 | 9.3772 | met on the schematic |
| Differential output amplitude from a 50 mV, 1 MHz ripple on VDD, worse of zero and full-scale inputs (1 %FS is -40 dBFS) | at most 1 | 1.4946 | %FS | ss_cold | 0.74156 | 1.4946 | missed, by more with the extracted core |
| Supply ripple on the differential output under mismatch, mean + 3 sigma of the amplitude (-40 dBFS) | at most 1 | 2.0588 | %FS | tt, 3sigma of 30 samples | 0.21024 | 2.0588 | missed, by more with the extracted core |
| Phase margin of every feedback loop: each FDCC's X loop, the OTA's differential loop and its CMFB | at least 55 | 61.04 | deg | ff_hot | 61.04 | 106.7 | met on the schematic |
| Supply power at zero inputs | at most 360 | 294.49 | uW | tt | 294.49 | 294.49 | met on the schematic |
| Four-quadrant scale factor in a transient, within 10% of nominal | at least 6.75, at most 8.25 | 7.695 | 1/V | tt | 7.695 | 7.695 | met on the schematic |
| Four-quadrant scale factor in a transient, right sign and within 0.6 to 1.6 of nominal | at least 4.5, at most 12 | 4.7624 | 1/V | ff_hot | 4.7624 | 11.437 | met on the schematic |
| Power-up from a VDD ramp to a settled operating point of every loop | at most 20 | 8.3741 | us | ss_hot | 1.3845 | 8.3741 | met on the schematic |
| DC multiplication gain of the Verilog-A model against the transistors | at most 3 |  | % |  |  |  | not measured |
| Supply ripple under mismatch, mean + 3 sigma of the amplitude, stretch (-46 dBFS) | at most 0.501 | 2.0588 | %FS | tt, 3sigma of 30 samples | 0.21024 | 2.0588 | missed, by more with the extracted core (stretch) |
| Two-tone product SFDR on the model, stretch | at least 50 |  | dB |  |  |  | not measured (stretch) |
| Output common mode (outp + outn)/2 at zero and at full-scale inputs | at least 0.57, at most 0.63 | 0.58451 | V | ff_hot | 0.58451 | 0.59644 | met on the schematic |
| Smallest MG overdrive against its higher terminal over the four full-scale states | at least 0.1 | 0.15774 | V | ss_cold | 0.15774 | 0.18543 | met on the schematic |
| VDS - VDSAT of att_v's input device at +0.2 V on the voltage port (gate 0.95 V, drain at VC - 50 mV) | at least 0.05 | -0.017724 | V | ff_hot | -0.017724 | 0.18697 | missed on the schematic |
| VC, the MG gate common mode | at least 0.72, at most 0.88 | 0.72839 | V | ff_cold | 0.72839 | 0.79874 | met on the schematic |
| VXCM, the X common mode and triode source level | at least 0.25, at most 0.35 | 0.33913 | V | ss_hot | 0.27892 | 0.33913 | met on the schematic |
| VOCM, the output common-mode reference | at least 0.57, at most 0.63 | 0.6061 | V | ss_hot | 0.59559 | 0.6061 | met on the schematic |
| MG overdrive at zero input | at least 0.18, at most 0.28 | 0.26748 | V | ss_hot | 0.22673 | 0.26748 | met on the schematic |

The main function holds: the four-quadrant scale factor is 7.70 /V at tt (7.5 /V nominal) and stays
within 4.76 to 11.44 /V over the corners, with 0.74 %FS of nonlinearity at worst. The open rows are the
bandwidth of both ports (the voltage port at ss_cold), the offset, supply ripple and att_v's drain
margin at ff_hot.

Single runs with the extracted core leaf (`signoff sim` with its layout key set, parasitics "c", a
1 Tohm shunt at every node as in signoff/core.toml, bias and TIA from their schematics) against the
same corner of the schematic sign-off above:

| Bench, corner | Figure | Extracted core | Schematic |
|---|---|---|---|
| function, tt | product_gain (1/V) | 7.662 | 7.695 |
| function, ss_hot | product_gain (1/V) | 7.941 | 7.941 |
| ac_ports, ss_hot | bandwidth_mhz, current and voltage port | 0.98, 3.61 | 0.89, 3.82 |
| ac_ports, ss_cold | bandwidth_mhz, current and voltage port | 1.00, 2.89 | 0.91, 2.69 |
| dc_surface, ss_hot | nonlinearity_pct | 0.777 | 0.740 |
| ripple, ss_hot, no samples | ripple_pct | 1.70 | 1.31 |
| ripple, ss_cold, no samples | ripple_pct | 2.58 | 1.49 |
| ripple, tt, 30 samples | ripple_pct, mean + 3 sigma | 3.05 | 2.06 |

The drawn core (colpim_core, 598.7 by 513.9 um) passes the kit's DRC with no error and matches its
netlist in LVS in `signoff run signoff/core.toml` (SIGNOFF PASS), with the planted missing-strap fault
caught by LVS. The same run holds the core's full-scale Z current within its window (1.16 uA at ff_hot
to 3.21 uA at ss_cold) and runs the stability bench on the extracted leaf at the five locked corners
and at the crossing of ss MOS, -40 C and 1.14 V with bcs passives, the loops' worst case. Every
loop keeps at least 59.0 degrees there (FDCC A's X common mode at zero input, the OTA's
loop 59.3), 61.9 degrees at ff_cold and 60.6 degrees elsewhere (att_v's CM loop at ss_hot). In
colpim_core's extraction each X net carries about 270 fF, coupling included, each Z net 190 fF, y1
and y2 380 fF, g1 and g2 300 fF and VXCM 480 fF.

## Layout

The multiplier core is drawn by layout/colpim_core.tcl, a Magic script that places the kit's device
generators and writes every wire by hand: MG1 and MG2 as a cross-quad with dummies on the core's
axis, FDCC A and its mirror image B on either side, att_i above and att_v below, with the pairs,
tails and sources in common centroid, interleaved resistor loads, guard rings and substrate ties.
It draws the open leaf colpim_core_open, whose loop breaks are pins, and the product cell
colpim_core, which joins each break pair with a strap. `make layout` writes the GDS into
build/layout/, and `make rules` measures the kit's latch-up tie distance (LU.b) and wide-line spacing
rules on it with layout/check_rules.py (KLayout). signoff/core.toml signs off colpim_core: DRC, LVS,
extraction, the core's full-scale Z current into the TIA and the stability of every loop with the
extracted leaf in the channel.

In the conveyor cells every metal4 bus runs only between its outermost vias, and the mirror nodes
of each side never run beside each other, because wiring on those high-impedance nodes costs the X
common-mode loop its margin. zp and zn, the OTA's inputs, run 3 um apart.

![Drawn core](doc/core_layout.png)

The picture is made by `make plot` (layout/plot_layout.py) from the GDS of `make layout`.

## Use

`make` runs every bench once at the typical corner and prints the results table. `make test` is the
test command that CI runs: the measurement tests (pytest), the layout and its rule check, then
`signoff run` on signoff/colpim.toml and signoff/core.toml. `make crossings` runs the shortest
benches at the supply, temperature and passive crossings beyond the locked corners on the extracted
core leaf, outside CI (doc/crossings.rst).

The project needs these tools, which are on its machines but served by no package registry here:
ngspice 45, Magic, KLayout's Python module ($PYTHON_EXE), the IHP SG13G2 PDK under $PDK_ROOT, and
`signoff`, the sign-off command that runs the benches at every corner and mismatch sample and holds
each figure to the specification's limits. Only a run that ends in SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending, the list of rows not met
yet and parts not built yet, which CI prints. Python packages are pinned in requirements.txt.

Benches are plain ngspice decks in benches/, and colpim_meas/ reads their raw files and prints each
figure. Planted faults for the sign-off are patches in tests/faults/. The review of the plan and the
runs that cover each finding are in doc/design_review.rst, and doc/failures/ keeps a short note on
each design failure met so far.
