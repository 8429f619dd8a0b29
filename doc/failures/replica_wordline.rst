Replica wordline falling too early
==================================

The input latches stay closed until the replica wordlines WWLR and RWLR have fallen. With the
replica loaded by the real wordline's capacitance plus 5%, WLR fell 1 ps before the real wordline
at ss_cold, because the real load is made of gates that hold most of their charge near VDD while
the replica's is a plain capacitor. The replica load is now 38 fF (the 28 fF write wordline plus
35%), and WLR falls at least 13 ps after every real wordline at every corner (sizing/rowdec.py,
schematic of the decoder).
