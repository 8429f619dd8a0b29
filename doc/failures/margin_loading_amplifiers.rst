Loading amplifiers of the margin rig
====================================

The margin and trim benches simulate one column, and the 15 sense amplifiers of the other
columns load RBL, VREF and SE as they would in the macro. Simulated one by one they were about
40% of a margin sample, which took 46 CPU seconds at tt and 66 at ss_cold (two-sample ``signoff
sim`` runs of the margin bench), against the 25 s aimed for.

First try: one amplifier instance with ``m=15`` on its subcircuit line. ngspice passes ``m`` down
to every subcircuit called inside, and the kit's standard cells in the amplifier (buf_1, nand2_1,
inv_4, buf_2) take no parameters, so the deck stopped with "Mismatch: 0 formal but 1 actual
params" on each of those lines (run with ngspice outside signoff on the deck of the tt run).

Fix: one amplifier stands for the 15, since they all see the same RBL, VREF and SE. Zero-volt
sources in its RBL, VREF and SE pins measure its currents, and current-controlled sources draw 14
times those currents from the same nets; its DONE drives the control's DONE1 input and is copied
to DONE2 to DONE15 by voltage-controlled sources (sawtail/rig.py). On the nominal die at tt the
splits and the offset moved by at most 0.1 mV (offset -10.99 mV before, -10.89 mV after), and a
sample took 34 CPU seconds. Narrowing the bisection to 5 steps over 0.2 V, centred where the
offsets lie, brought it to 26 s at tt and 28.5 s at ss_cold. The 15 now share one mismatch draw,
so the kickback on VREF has the spread of one amplifier times 15 rather than the smaller spread
of 15 independent ones.
