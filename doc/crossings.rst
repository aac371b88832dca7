Crossings
=========

The locked corners move process, supply, temperature and passives together. The specification's
ranges also allow combinations beyond them, and before the corners count as closed we run each
block's shortest bench once at these crossings:

============== ===== ================= ====== ======
Crossing       MOS   rsil and cap_cmim Temp   VDD
============== ===== ================= ====== ======
ss_cold_1v26   ss    wcs               -40 C  1.26 V
ff_hot_1v14    ff    bcs               105 C  1.14 V
ss_cold_bcs    ss    bcs               -40 C  1.14 V
ss_hot_bcs     ss    bcs               105 C  1.14 V
ff_cold_wcs    ff    wcs               -40 C  1.26 V
ff_hot_wcs     ff    wcs               105 C  1.26 V
============== ===== ================= ====== ======

``make crossings`` runs the ``levels`` (bias and VXCM), ``function`` (gain and output common mode),
``startup`` and ``stability`` benches there with tools/crossings.py, outside CI, and writes the table
below. Each run takes the drawn core's extracted leaf from ``signoff extract`` (parasitics "c", a
1 Tohm shunt at every node) and the bias and TIA schematics. Figures that belong to a row of the
sign-off are judged against that row's limits.

The table below was made by ``make crossings`` on the extracted core leaf of the design in the
README, on 2026-12-25. Every block works at every crossing: VC, VXCM, VOCM and the MG overdrive stay
in their windows, and every loop keeps at least 59.0 degrees (ss_cold_bcs, and 59.2 at ff_hot_wcs).
Three cases miss a row's limits:

- att_v's drain margin at +0.2 V is -18 mV at ff_hot_1v14 and -10 mV at ff_hot_wcs, as at the locked
  ff_hot corner, where the att_v_pair_headroom row stands in signoff/pending.
- At ff_cold_wcs the scale factor is 12.55 /V, above the 12 /V of function_corners, because beta
  (fast, cold) and RF (slow rsil) are both high there, and the start-up bench prints 1000 because it
  checks the settled gain against the same window. The case is listed in signoff/pending.

An earlier run of the same target, on the schematic netlists, found the OTA's differential loop at
49.6 degrees at ss_cold_bcs, which the longer nulling resistor of the TIA mended
(doc/failures/ota_margin_fast_resistors.rst).

.. include:: crossings_table.rst
