Delay-line steps larger at the cold corners
===========================================

The first trip stage of the new delay line was a 2 um over 0.42 um inverter driving the AND's 8 um
input. In bitline millivolts its steps were 409 to 480 mV at ss_cold against 239 to 287 mV at ff_hot
and 248 to 289 mV at fs_hot (delay line on the read decoder, run with ngspice outside signoff,
schematic). Three things add up at ss_cold. The MIM units are about 33% larger there than at ff_hot,
because the corner takes the high capacitor parameters, while the simulated bitline does not move.
The inverter's trip point sits lower at the cold corners, so the ramp must fall further. And at
1.62 V and -40 C the trip stage works near threshold, so its delay grows as the ramp slows, which adds
to every step.

The trip stage is now a 4 um over 4 um inverter into an 8 um input, whose trip point moves least
between ss_cold and ff_hot of the sizes tried. With 8.45 um units the steps are 263 to 277 mV at
ss_cold, 209 to 232 mV at tt and sf_cold, and 176 to 191 mV at ff_hot and fs_hot (model bench,
extracted column). The ss_cold steps are still above the 260 mV aimed for. The unit is as small as
ff_hot's step from code 7 to 6 allows, and a larger unit makes the ss_cold steps larger still.

With 8.45 um units the margin bench missed read_margin_0 at sf_cold (51 mV) and fs_hot (43 mV) at the
chosen code 5 (mean less three sigma of 20 samples, full signoff run before the fix of
doc/failures/read_done_next_edge.rst, extracted column). The unit is now 8.95 um, which adds about 45 mV
to the nominal margin at code 5 there (model bench at sf_cold, fs_hot and ff_hot) at the cost of about
15 ps of access at ss_cold.
