Implant steps at the column's tap rows
======================================

A tap row sits between two rows of bit cells whose edges carry the shared VVSS, VSS, VDD and WBLB
contacts. Each cell draws its own nsdm over the read port and the left pass gate, ending at the
edge of the left pull-down's diffusion plus 0.125 um, and the tap row draws psdm over its
substrate tap and nsdm over its well tap. In the first cut the tap row's nsdm started 0.135 um to
the left of the cells' nsdm edge, so the two merged into one shape with a 0.135 um step. Magic
passed it, but the kit's KLayout deck (sky130A_mr.drc, run on the column's GDS outside signoff)
reported eight nsdm.2 violations (0.38 um minimum width), two at each side of every tap row.
Lining the two edges up was no way out, because the tap row's psdm then came within 0.27 um of
the pull-ups' psdm at a corner, below the 0.38 um spacing.

The tap row's nsdm now starts 0.38 um to the left of the cells' nsdm edge, and on the right it
ends exactly on the cells' edge, with the substrate tap moved out past the right pass gate. Every
step in a merged implant edge is then at least 0.38 um, and both decks pass on the whole column
(``signoff run signoff/sawtail_column.toml --only drc,lvs``).
