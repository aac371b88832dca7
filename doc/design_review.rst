Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who worked concrete cases through
it. Each finding below was fixed in the plan. The last column names the bench or test that now covers
it; every bench runs at the five locked corners in ``signoff run signoff/colpim.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - VC made as 10 uA into rsil plus a diode reaches 1.0 to 1.1 V at ss_hot and 0.75 V at ff_cold,
       so att_v's PMOS sources lose saturation and VXCM and VOCM inherit the spread.
     - blocks nonlinearity and function at ss_hot
     - VC and VOCM come from a long-L NMOS diode near its zero-TC current with rsil setting only a
       ratio. VXCM is taken from att_v's real output CM less a replica VGS.
     - ``levels`` (rows vc_window, vxcm_window, vocm_window) at every corner; ``startup`` prints 1000
       when a level leaves its window
   * - R2
     - A single-stage folded-cascode TIA supplies the Z current through its input pair, which clips at
       ss_cold, and its transimpedance is RF - 1/gm.
     - blocks nonlinearity and function
     - A class-AB output stage supplies RF, the CMFB sense and the load, so the input pair is steered by
       at most 30 % at full scale.
     - ``dc_surface`` and ``function`` at every corner, ``stability`` (OTA and Miller loops)
   * - R3
     - RF sized from beta = 2 mA/V2 gives k = 6.2 /V at tt, below function_typical.
     - blocks function_typical
     - RF is sized from the kit's beta (1.65 mA/V2 for MG) at about 18 kohm a side. C1 later moved MG
       to W/L = 1 and RF to 77.6 kohm, again from the simulated scale factor.
     - ``function`` at tt (function_typical) and at every corner (function_corners)
   * - R4
     - The Y-node pole (large Y-pair gates on 5 to 7 kohm) sits at 4 to 8 MHz at ss_hot.
     - degrades or blocks bandwidth
     - att_i loads at most 4 kohm, Y pair in weak inversion, Y pole budgeted at 20 MHz or more.
     - ``ac_ports`` (current port) at ss_hot
   * - R5
     - Mean + 3 sigma taken on dBFS values reads about 10 dB worse than on amplitudes, and two
       feedthrough sources were missing.
     - blocks feedthrough as encoded
     - Feedthrough and ripple print linear amplitudes in %FS, FS measured in the same run.
     - ``feedthrough`` and ``ripple`` over 30 mismatch samples; tests of the tone measurement
   * - R6
     - The offset budget gives 15.3 %FS with 200 um2 pairs.
     - blocks offset
     - MG overdrive near 0.2 V, FDCC pairs and loads sized from the budget, Z quiescent current small.
     - ``offset`` over 30 mismatch samples
   * - R7
     - At the ripple trough (1.09 V) att_v's sources, att_i's tails, the FDCC and TIA tails reach VDSAT.
     - blocks ripple at the ss corners
     - Every VDD-referenced stack is budgeted at 1.09 V; single long-L sources where no cascode fits.
     - ``ripple`` at ss_cold and ss_hot, inputs at zero and at +0.2 V
   * - R8
     - att_v with 5 kohm loads steers 0.65 of its tail at ff_cold, leaving 0.7 %FS of cubic error.
     - blocks nonlinearity at ff_cold
     - RL about 16 kohm and RS about 56 kohm keep the steering at or below 0.3.
     - ``dc_surface`` at ff_cold
   * - R9
     - A channel with a CM loop stuck at a rail still settles to 0 V differential at zero inputs, so
       start-up passed a dead channel.
     - start-up could pass a broken channel
     - Start-up runs at +0.2 V on both ports and prints 1000 unless the output gain, VC, VXCM, VOCM and
       the att_v CM lie within their windows. The reference arrives with, after and before VDD.
     - ``startup`` at every corner, three runs each
   * - S1
     - A constant replica current gives an MG overdrive proportional to 1/sqrt(beta): 0.20 V at tt
       falls to 0.162 V at ss_cold, and 0.087 V at full-scale swings, below the 0.10 V that the
       specification asks for. Nothing measured it.
     - blocks linearity at ss_cold
     - The replica is biased for a higher overdrive at tt, and the overdrive is measured.
     - rows mg_overdrive_zero (``levels``) and mg_overdrive_full_scale (``function``) at every
       corner; ``startup`` prints 1000 below 0.10 V
   * - S2
     - No figure measured the output common mode itself. A CMFB referenced to VC instead of VOCM
       leaves the outputs at 0.80 V while every differential row and the VOCM check still pass.
     - ships a wrong output level
     - The function bench prints (outp + outn)/2 at zero and full-scale inputs and voids the gain
       outside 0.57 to 0.63 V; start-up checks it too.
     - row output_common_mode (``function``) at every corner; ``startup``

   * - C1
     - With MG at W/L = 4 its channel (about 0.4 mS) loads each FDCC X output with about 1.3 kohm, so
       the X loop keeps 23 dB at tt and 10 dB at ff_hot, vx falls 24 % short at ss_cold and the
       channel reads 3.4 /V at ff_hot.
     - blocks function_corners
     - MG goes to W/L = 1 (4u/4u) and RF to 77.6 kohm a side; the VXCM replica takes MG's L (2u/4u).
     - ``function`` and ``dc_surface`` at every corner
   * - C2
     - With FDCC B's Z into FDCC A's X, A's output carries I_MG1 - I_MG2 and B's carries I_MG2, so
       their vx errors differ and the four quadrants differ by 7 % at tt.
     - blocks nonlinearity
     - B's Z outputs are crossed onto A's at the TIA inputs, so both X outputs carry alike loads and
       the error is a common gain error.
     - ``dc_surface`` (nonlinearity) and ``function`` at every corner
   * - C3
     - After C1 the full-scale Z current is about 2 uA while each Z output idles near 6 uA, so the Z
       copy error alone gives 26 %FS of offset at 3 sigma; with the FDCC X offset the row reads
       45.6 %FS.
     - blocks offset
     - Open: a lower Z idle current or better-matched copies, and larger FDCC pairs.
     - ``offset`` over 30 samples; listed in signoff/pending
   * - C4
     - With RF at 80.8 kohm the scale factor reaches 12.2 /V at ff_cold with slow resistors (a
       crossing) and 11.87 /V at ss_cold.
     - blocks function_corners at a crossing
     - RF cut by 4 % to 77.6 kohm.
     - ``function`` at every corner; the crossings are listed in signoff/pending until run
   * - C5
     - At ss_hot VC is 0.87 V and MG's VT 0.22 V, so VXCM (0.359 V) and the zero-input overdrive
       (0.278 V) cannot both lie in their windows, and start-up prints 1000 there.
     - blocks startup and vxcm_window at ss_hot
     - The VC generator was refitted (0.729 to 0.799 V over the corners) and the VXCM replica takes
       MG's 8 um length; VXCM now lies at 0.279 to 0.338 V and start-up settles at every corner.
     - rows vxcm_window (``levels``) and startup at every corner; ``make crossings``
   * - C6
     - Feedthrough reads 10.85 %FS at mean + 3 sigma, mostly from att_v's output offset (sigma about
       3.5 %FS) and now from all four Z copies.
     - blocks feedthrough
     - att_v's pair and sources were enlarged and MG went to 8u/8u (D1); the row reads 8.3 %FS.
     - row feedthrough (``feedthrough`` over 30 samples)

   * - D1
     - With VG1 = VG2 the TIA takes beta (VT2 - VT1) vx, so each mV of MG threshold mismatch is 1 %FS
       of current-port feedthrough; at 4u/4u its sigma is 1.38 mV, and with att_v's 8u/0.13u pair
       the current port reached 11.3 %FS at mean + 3 sigma.
     - high, feedthrough
     - MG at 8u/8u (W/L = 1, sigma about 0.7 mV). att_v's pair goes to 3u/9u in 1 um fingers, its PMOS
       sources to 720 um2, for an att_v output offset sigma of 0.67 mV. Feedthrough now reads 8.3 %FS.
     - row feedthrough (``feedthrough`` over 30 samples); ``ac_ports`` after the MG resize
   * - D2
     - Each FDCC side was a differential-difference amplifier on a diode mirror whose device carries two
       pair currents, so its mismatch enters doubled (2.1 mV a side); a mirror sized for 0.4 mV puts a
       pole near 6.5 MHz in the 10 MHz X loop.
     - high, offset, bandwidth and phase margin together
     - Open. A fully differential stage was designed and simulated in block runs but oscillated at
       ss_cold above 1.19 V, latched at one corner and crossed at only 2 to 7 MHz
       (doc/failures/fdcc_fully_differential_first.rst), so the channel keeps the two-loop FDCC and
       att_i at gain 0.125. The offset and bandwidth rows stay in signoff/pending.
     - rows offset and bandwidth; ``stability`` (FDCC loops in DM and CM, zero and full scale)
   * - D3
     - With +0.2 V on the voltage port att_v's input device has VDS - VDSAT = VC - 1.0 V + (VGS - VDSAT);
       the first cut had 0.146 V against 0.160 V at ff_hot.
     - medium, nonlinearity and function at ff
     - The pair is long and narrow (3u/9u) and VC spreads 70 mV over the corners. MG's threshold at
       ff_hot is 0.123 V, not the plan's 0.18 V, so VC cannot exceed 0.753 V there, and the margin is
       -16 mV at ff_hot (55 mV at ff_cold). Open in signoff/pending with three recorded sizes.
     - row att_v_pair_headroom (``function``, every corner); ``dc_surface`` at ff_hot and ff_cold;
       ``make crossings``
   * - D4
     - A probe on one side of a differential loop reads a mixture of the DM and CM loop gains, so a
       loop with 41 degrees could read 100.
     - medium, phase margin
     - Every differential loop is broken on both sides and driven in DM and CM, at zero and at
       full-scale input; the margin code has known-answer tests on two-pole, band-pass and
       low-dominant-pole loops.
     - row phase_margin (``stability``, 20 figures a corner); tests/test_figures.py
   * - D5
     - Loop breaks drawn as pins and joined only in the netlist would leave five open loops in the
       delivered layout that no check sees.
     - medium, layout deliverable
     - The layout script draws the open leaf colpim_core_open and the closed colpim_core, which joins
       each break pair by a strap; LVS matches colpim_core against its netlist.
     - signoff/core.toml (DRC, LVS of colpim_core); the planted fault that leaves one strap out
   * - E1
     - With the extracted core, FDCC A's X common-mode loop had 50.0 degrees and the OTA loop 51.1
       at ss MOS, -40 C, bcs.
     - high, phase margin
     - Less inner-node and zp-zn wiring, longer nulling resistors.
     - row phase_margin_extracted in signoff/core.toml

R1 to R9 come from the review of the plan, S1 and S2 from a second reading of the plan and the
specification. The second reading simulated nothing; both cases held for the plan as written (the
ss_cold beta of 1.5 times typical behind S1 was confirmed in a device run here).

C1 and C2 change the plan. They were made during the first transistor-level design, and were then
reviewed in the same way by a reviewer who had no part in them. That review ran operating points of
the whole channel at the corners and crossings, 30 mismatch operating points at tt, and the project's
function, levels, ac_ports and startup benches at some corners, and found C3 to C6. It confirmed that
the Z crossing has the right signs and keeps the four quadrants within 0.1 %, that vx is 1.4 to 2.2 %
short in common for both FDCCs, and that MG's VT mismatch at the new size is unchanged.
