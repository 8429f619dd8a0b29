A margin sample lost to a pause request left pending in ngspice
================================================================

In the clean-clone CI run of e067f53 the margin bench stopped at sf_cold, sample 13, with "ngspice
failed": its fourth bisection run left no vectors, so the bench could not read it, and the two
margin rows had no figure at sf_cold. The other 99 samples ran.

Cause
-----

Every run of the bench ends on a stop condition (Q falling, or one side of the latch falling). In
the third run of that sample the split lay 4 mV from the offset, the latch decided only at the end
of its 4.5 ns window, and the condition was met on the run's last time point. The run then ended
normally, but ngspice kept the pause request, and the next tran was interrupted before its first
point (the deck rerun with ngspice outside signoff, with signoff's start-up file, gave the same
log).

A 2 ps run before every measured run was tried first, to take any such request. From the initial
conditions its 1 ps step was too large: at sf_cold, sample 10, it stopped on too small a time step
in the column's pMOS and the bench failed there instead (signoff sim, 13 samples at sf_cold).

Fix
---

After a run that reached the end of its window the bench starts a 0.1 ns run with the measured
runs' own step, which takes the pending request or, if there is none, runs its 0.1 ns and is not
read. Runs that a stop condition ended early need none, so it costs little. With it, all 13 samples
at sf_cold ran, samples 1 to 12 with the same figures as in the CI run, and sample 13 with an offset
of 37.5 mV (signoff sim of the margin bench at sf_cold, 13 samples, extracted column).
