Sense amplifier contact spacing
===============================

Two spacing rules failed in the first drawings of sawtail_sense (signoff DRC of the cell alone).

In the logic rows the li from a drain to its track runs past the gate contacts of the
neighbouring poly. Inner drains sit 0.34 um from a gate, which leaves the 0.17 um li spacing
(li.3), but the outer drains sat at the diffusion edge, 0.22 um from the first gate, and 15 li
spaces failed. The logic islands now have 0.39 um of diffusion beyond their outer gates.

The gate contacts of the kickback dummies sat 0.23 um from the p-tap strip below them, where
Magic wants 0.235 um between a poly contact and p diffusion (licon.9 with psdm.5a). The row was
moved up by 0.04 um.
