Replica overdrive spread with a fixed sink
==========================================

With a constant (or rsil-set) sink under the VXCM replica, the MG overdrive at zero input moved as
1/sqrt(beta). In the block runs it reached 0.291 V at ss_hot with fast resistors, above the 0.28 V
window, and a constant current would leave too little at ss_cold.

Fix: the replica's sink is an NMOS in triode with its gate on att_v's centre node, so its current
follows beta and the overdrive holds 0.19 to 0.27 V over the corners and crossings.
