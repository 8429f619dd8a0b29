Unequal wiring on IN and VREF
=============================

The input pair puts IN on its outer fingers and VREF on the inner ones, and every source and
drain of the pair leaves it upward, on the side of IN's gate contacts. In the first clean drawing
IN also ran about 7 um to the cell's left edge in met1, under the tail wire, while VREF ran to the
right edge below the pair. The extracted cell gave IN 3.57 fF of wiring against 1.64 fF on VREF,
0.98 fF of it to tail (``signoff extract`` of sawtail_sense, capacitance only). The tail falls by
most of the supply when SE rises, and only IN is a floating bitline, so that coupling is a kick
that the dummies do not return.

IN and VREF now end on met2 columns of equal length beside the pair, with met3 pads for the
column, and an empty track separates IN from the tail wire. The same extraction gives 2.91 fF on
IN and 1.65 fF on VREF, with 0.52 fF and 0.21 fF to tail and 0.27 fF from IN to da against
0.09 fF from VREF to db. The remaining difference comes from the side on which the pair's drains
leave. On the extracted column it was smaller than the offset from unequal drain nodes, and
both are covered in "Sense amplifier offset on the extracted column", section Cause.
