Via enclosure lost to rounding off the grid
===========================================

The kickback dummies are 0.525 um wide, so the centre line of their SE wire lies at 0.2625 um
from the diffusion edge, off the 5 nm grid. The device helpers rounded each edge of a via and of
its met2 pad to the grid on its own, and one edge of the via rounded up while the pad's rounded
down. That left 0.08 um of met2 enclosure where 0.085 um is needed (m2.5 in KLayout, met2.5 in
Magic, two vias on the SE columns, signoff DRC of sawtail_sense alone).

A centred box now snaps its centre to the grid before its edges, so a via and its pads always
share one centre.
