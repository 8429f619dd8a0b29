Unknown checks in Icarus
========================

The March top and the self-test bench must stop on any unknown verdict from the controller. The
first cut checked ``$isunknown({pass, fail_addr})``, and Icarus 13 returned 1 for that
concatenation of wires even when every bit was known, so every trim run stopped with $fatal.

Fix: the benches copy the bits into a plain vector and check its reduction (``^verdict === 1'bx``),
which is X exactly when a bit is X or Z. No bench uses ``$isunknown`` on a concatenation.
