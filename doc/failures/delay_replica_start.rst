Delay line started late by the replica wordline
===============================================

With its input moved from the control's SE_START to RWLR, the first version of the new delay line
hung about 25 fF of gates on the replica row (the leg access devices, the reset pMOS and the AND
pull-ups). The replica row was a copy of a real row with the 85 fF write-wordline load, so RWLR rose
58 ps after the selected read wordline at ff_hot and 118 ps after it at ss_cold. With the trip,
AND and driver on top, code 7 landed 198 ps after RWL at ff_hot, where it had to land within about
58 ps to fail (delay line on the read decoder, run with ngspice outside signoff, schematic).

The replica row is now a row of its own inside the decoder. Its gate node is pulled down by one 8 um
nMOS with no address stack and it drives WLR through a 32 um pMOS, so WLR rises 110 to 200 ps ahead of
the selected wordline. The fall uses separate devices: a 2 um pMOS on the gate node turns the 8 um
pull-down late, and WLR still falls at least 50 ps after every write and read wordline at every
corner (sizing/rowdec.py, schematic). A 3 um pMOS there let WWLR fall before its wordline at four
corners.
