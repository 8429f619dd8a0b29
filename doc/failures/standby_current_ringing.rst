Standby current of the leakage bench
====================================

The leakage bench and the model bench's standby deck simulate the same standby circuit, but at fs_hot
the leakage bench printed 0.072 pA for the read-port current with Ntail off and the standby deck
0.025 pA (clean-clone CI run of 73468aa, extracted column). sf_cold disagreed in the same way.

Cause
-----

With a 1 ns step the trapezoidal rule rings on this current from one time point to the next, between
-0.022 and +0.072 pA about a mean of 0.0248 pA (leakage bench at fs_hot, ``signoff sim
signoff/sawtail.toml leakage --corner fs_hot``, extracted column). The leakage bench printed the
magnitude of the last point, so it read one side of the ringing. The standby deck takes the mean over
the last quarter of its run, and gave 0.0248 pA with its own 20 ns step and again 0.0248 pA when its
deck was run with a 1 ns step with ngspice outside signoff. The ratio rows were never affected,
because the ratio already used the settled mean.

Fix
---

The leakage bench now prints the settled mean over the last quarter of its run, as the standby deck
does, so both benches give one figure for one circuit.
