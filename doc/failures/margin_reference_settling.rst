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

A later check found that the bench had no MIM capacitor on VREF at that time
(doc/failures/margin_reference_decoupling.rst). The hand estimate above assumed a capacitor that
the bench did not have, so the cause given here was never shown. The bench then set each step
with ``alterparam`` and a ``reset``, which gave monotonic decisions in every sample of the next CI
run. It now has the capacitor and starts every run from an operating point, so VREF starts at the
source's level in every step.
