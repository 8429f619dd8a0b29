Long wordline pull-ups slow the decoder's enable
================================================

For the standby current every wordline pull-up went from 4/0.15 to 8.5/0.25, which keeps its
drive at ss_cold, and the replica's pull-up from 32/0.15 to L = 0.25 um. Each pull-up's gate then
has about 3.5 times the area, and the row gate that drives it is on EN. With the old row gates
EN to WL grew from 0.357 to 0.460 ns at ss_cold, and the replica fell 394 ps after the last
wordline instead of 130 ps (sizing/rowdec.py, schematic).

Widening the EN devices of the row gates and of the replica did not bring it back. The bench
drives EN from a buf_4, as the control does with an inv_4, and every femtofarad on EN slows its
edge by about 7 ps at ss_cold. With EN devices 1.5 times wider, EN took 430 ps from 10% to 90%
against 292 ps, and EN to WL stayed near 0.40 ns. With an ideal EN edge the same rows were as
fast as the old ones, so the rows themselves are not the limit. A buffer for EN inside the
decoder (kit buf_8) added 120 ps, and EN merged into the predecoder through and2_4 cells gave
0.50 ns (run with ngspice outside signoff).

The rows now have wide address devices (4 um) under a 1.2 um EN device, and the replica a 56/0.25
pull-up driven by a 16 um nMOS, which keeps its lead and late fall. EN's load is 63 fF at ss_cold
against 36 fF. With the buf_4, EN to WL is 0.397 ns at ss_cold (+11%), 0.379 ns at sf_cold (+19%)
and 0.244 ns at tt (+4%), and the fall is 16 to 26% later (sizing/rowdec.py, schematic). With a
buf_8 on EN the same rows give -7% at ss_cold, +3% at sf_cold and -9% at tt, so the control's
enable drivers one size up would recover it (run with ngspice outside signoff).

With those rows in the macro, the model bench's control deck at ss_cold stopped with "2 predecoded
lines moved, not 4": the last predecoded line (HIGH2) crossed half supply 8 ps after the rising
edge. Each predecoded line now drives four 4 um address devices where it drove four of 0.84 um, and
the kit's nor2_1 predecoders took too long. The predecoders are now nor2_4 and the address
complements inv_2, and REN comes from an inv_8 in the control. The control deck then ran at every
corner, and the pattern bench read 2.29 ns of access at ss_cold against 2.28 ns before the length
change (signoff run of 28eaae1, extracted column).
