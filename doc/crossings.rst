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
below. Figures that belong to a row of the sign-off are judged against that row's limits.
