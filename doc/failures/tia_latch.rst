TIA held at 0 V
===============

The first TIA had a stable state with both outputs at 0 V. With both inputs low the input pair shuts
off, the folded-cascode top current pulls the first stage to a rail, and the CMFB cannot recover it.

Fix: two small devices on the tail, with their gates at vocm, drain into the fold nodes
(xm_stealp/n), so the first stage always carries current. The CMFB then needs only a small share of the
top current, which also cut its offset.
