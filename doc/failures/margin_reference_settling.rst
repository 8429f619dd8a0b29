Reference not settled in the margin bisection
=============================================

The margin bench finds each sample's offset by bisecting VREF in repeated reads of a stored 1.
The first version changed the reference source with ``alter`` between steps, while the initial
condition of VREF stayed at its nominal value. VREF then charged the 1 pF MIM capacitor through
the 1 kOhm source during the read, and by a hand estimate from that time constant was still
moving by about 17 mV/ns at sense enable. In sample 17 at sf_cold of the CI run of ``signoff run
signoff/sawtail.toml`` (schematic) the decisions were no longer monotonic in the split (a split of
-264 mV read 1 and one of -255 mV read 0), so the bench could not give an offset. With VREF settled, the same
sample reads an offset of -97 mV (``signoff sim signoff/sawtail.toml margin --corner sf_cold``).

Each step now sets ``vref_drop`` with ``alterparam`` and a ``reset``, so that VREF starts at its
new value. A last read at the nominal reference must repeat the first one to 0.1 mV, which shows
that the reset kept the mismatch sample. The nominal read of the 1 is taken from a run as long as
the bisection steps, because a longer run moved the split by about 2 mV through the simulator's
time steps alone (sample 1 of that sf_cold ``signoff sim`` run, repeated by hand with ngspice).
