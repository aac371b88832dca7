rsil lost in LVS after the first GDS write
==========================================

Only the first ``gds write`` of an rsil cell in a Magic session carried its EXTBlock layer (111/0), so
the core's resistors vanished from the extracted netlist once the block cells and the core were
written in one run, and LVS of colpim_core_open failed. The layout script now paints the layer on each
rsil as a mask hint, which every write keeps. A rerun of the script also loaded stale ``.mag`` cells
and wrote empty GDS files, so the script deletes each cell's ``.mag`` before drawing it.

LVS did compare rsil lengths here: att_i's resistors first drawn at the lengths of an intermediate
netlist failed, and now follow the netlist exactly (RL l=291 um in 8 segments, RS l=3628 um in 80).
