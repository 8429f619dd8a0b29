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
between ss_cold and ff_hot of the sizes tried. The steps are 261 to 293 mV at ss_cold and 177 to
198 mV at fs_hot and ff_hot (sizing/delay.py, schematic). The ss_cold steps are still above the 260 mV
aimed for, and a smaller unit would take fs_hot below 170 mV.
