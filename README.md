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
bias: 10 uA into ibias -> 2 uA references to every block, VC and VOCM
```

Each FDCC forces its X terminals to VXCM +- (Y1 - Y2), so both triode devices (MG1 and MG2, W/L = 1)
see the same drain-source voltage vx. Each FDCC's Z outputs copy its own X currents, and B's are
crossed onto A's at the TIA inputs, so the TIA takes I_MG1 - I_MG2 = beta (VG1 - VG2) vx, in which VC,
VXCM and the threshold voltage cancel. Both X outputs carry alike loads, so their tracking errors
cancel to a common gain error. The TIA holds its inputs as virtual grounds and turns that current
into voltage through RF (77.6 kohm a side).

| Block | File | Ports |
|---|---|---|
| bias | spice/colpim_bias.spice | vdd vss ibias vc vocm, eight 2 uA references |
| att_v | spice/colpim_att_v.spice | vdd vss inp inn outp outn vc vxcm in |
| att_i | spice/colpim_att_i.spice | vdd vss inp inn outp outn ip |
| fdcc | spice/colpim_fdcc.spice | vdd vss y1 y2 vxcm xp xn zp zn ip in |
| triode | spice/colpim_triode.spice | xap xan xbp xbn g1 g2 vss |
| core | spice/colpim_core.spice | att_v, att_i, two FDCCs, triode pair |
| tia | spice/colpim_tia.spice | vdd vss inp inn outp outn vocm ip in |
| channel | spice/colpim_channel.spice | vdd vss ibias vinp vinn iinp iinn outp outn |

Blocks whose loop closes inside them hold an open leaf (`*_open`) with the loop's break point as ports,
and a top that joins it, so the stability bench measures every loop between leaves.

## Results

Every figure below comes from `signoff run signoff/colpim.toml` (SIGNOFF OPEN) on the schematic
netlists, with estimated wire loads and no extracted layout, at the five locked corners (tt, ss_cold,
ss_hot, ff_cold, ff_hot) and, for the mismatch rows, 30 fixed-seed samples at tt. The table is the one
that run leaves in build/signoff/colpim/spec/table.md. Rows that miss are listed with their reasons in
signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Nonlinearity, both inputs swept over +-0.2 V, after the best-fit bilinear surface | at most 1 | 0.21947 | %FS | ff_hot | 0.18866 | 0.21947 | met on the schematic |
| -3 dB bandwidth of each port, the other port at full scale | at least 3 | 0.90448 | MHz | ss_hot | 0.90448 | 8.9771 | missed on the schematic |
| Output offset at zero inputs before trim, mean +- 3 sigma | at least -15, at most 15 | -45.608 | %FS | tt, 3sigma of 30 samples | -45.608 | 42.161 | missed on the schematic |
| Feedthrough of a full-scale 100 kHz sine with the other input at zero, worse port, mean + 3 sigma of the amplitude (10 %FS is -20 dBFS) | at most 10 | 10.845 | %FS | tt, 3sigma of 30 samples | -2.3294 | 10.845 | missed on the schematic |
| Differential output amplitude from a 50 mV, 1 MHz ripple on VDD, worse of zero and full-scale inputs (1 %FS is -40 dBFS) | at most 1 | 1.5491 | %FS | ss_hot | 0.84768 | 1.5491 | missed on the schematic |
| Supply ripple on the differential output under mismatch, mean + 3 sigma of the amplitude (-40 dBFS) | at most 1 | 2.7993 | %FS | tt, 3sigma of 30 samples | -0.40466 | 2.7993 | missed on the schematic |
| Phase margin of every feedback loop: each FDCC's X loop, the OTA's differential loop and its CMFB | at least 55 | 61.2 | deg | ff_cold | 61.2 | 98.6 | met on the schematic |
| Supply power at zero inputs | at most 360 | 323.24 | uW | tt | 323.24 | 323.24 | met on the schematic |
| Four-quadrant scale factor in a transient, within 10% of nominal | at least 6.75, at most 8.25 | 7.743 | 1/V | tt | 7.743 | 7.743 | met on the schematic |
| Four-quadrant scale factor in a transient, right sign and within 0.6 to 1.6 of nominal | at least 4.5, at most 12 | 4.8064 | 1/V | ff_hot | 4.8064 | 11.391 | met on the schematic |
| Power-up from a VDD ramp to a settled operating point of every loop | at most 20 | 1000 | us | ss_hot | 0 | 1000 | missed on the schematic |
| DC multiplication gain of the Verilog-A model against the transistors | at most 3 |  | % |  |  |  | not measured |
| Supply ripple under mismatch, mean + 3 sigma of the amplitude, stretch (-46 dBFS) | at most 0.501 | 2.7993 | %FS | tt, 3sigma of 30 samples | -0.40466 | 2.7993 | missed on the schematic (stretch) |
| Two-tone product SFDR on the model, stretch | at least 50 |  | dB |  |  |  | not measured (stretch) |
| Output common mode (outp + outn)/2 at zero and at full-scale inputs | at least 0.57, at most 0.63 | 0.59137 | V | ff_hot | 0.59137 | 0.60225 | met on the schematic |
| Smallest MG overdrive against its higher terminal over the four full-scale states | at least 0.1 | 0.14112 | V | ff_cold | 0.14112 | 0.20319 | met on the schematic |
| VC, the MG gate common mode | at least 0.72, at most 0.88 | 0.7251 | V | ff_cold | 0.7251 | 0.86998 | met on the schematic |
| VXCM, the X common mode and triode source level | at least 0.25, at most 0.35 | 0.3589 | V | ss_hot | 0.26908 | 0.3589 | missed on the schematic |
| VOCM, the output common-mode reference | at least 0.57, at most 0.63 | 0.6061 | V | ss_hot | 0.59559 | 0.6061 | met on the schematic |
| MG overdrive at zero input | at least 0.18, at most 0.28 | 0.27792 | V | ss_hot | 0.21066 | 0.27792 | met on the schematic |

The main function holds: the four-quadrant scale factor is 7.74 /V at tt (7.5 /V nominal) and stays
within 4.81 to 11.39 /V over the corners, with 0.22 %FS of nonlinearity at worst. The open rows are the
current-port bandwidth, the offset and feedthrough under mismatch, supply ripple, and VXCM (with the
start-up check that watches it) at ss_hot.

## Use

`make` runs every bench once at the typical corner and prints the results table. `make test` is the
test command that CI runs: the measurement tests (pytest), then `signoff run signoff/colpim.toml`.

The project needs these tools, which are on its machines but served by no package registry here:
ngspice 45, the IHP SG13G2 PDK under $PDK_ROOT, and `signoff`, the sign-off command that runs the
benches at every corner and mismatch sample and holds each figure to the specification's limits. Only
a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed
in signoff/pending, the list of rows not met yet and parts not built yet, which CI prints. Python
packages are pinned in requirements.txt.

Benches are plain ngspice decks in benches/, and colpim_meas/ reads their raw files and prints each
figure. The review of the plan and the runs that cover each finding are in doc/design_review.rst, and
doc/failures/ keeps a short note on each design failure met so far.
