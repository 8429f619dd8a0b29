Delay line starting from 0 V in the block runs
==============================================

The block runs start from initial conditions (uic). With the SE driver's pull-ups at L = 0.25 um
and on their own rail, the delay line's GATE_B and the rail rose slowly from 0 V through the long
gates' load, and SE stood above 10% of the supply from the start until 2.6 ns at ss_cold. The
read-0 run then took its sense point at 0.05 ns and the model bench stopped with "SE rose before
the read of 0 left the fitted range" (model bench at ss_cold, extracted column). The control, delay
and sense decks now start the ramp, GATE_B and the rail at VDD and SE at 0 V, where they rest in
standby.
