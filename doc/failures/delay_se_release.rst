Sense enable held after the replica wordline fell
=================================================

RWLR falls much more slowly than the control's inverter that drove the old delay line. With a 2 um
pull-up on GATE_B against an 8 um plus 8 um pull-down stack, the stack won until RWLR had fallen below
the nMOS threshold, and SE fell 470 ps after RWLR's 50% point at ff_hot. A 12 um pull-up against the
same stack still took 320 to 360 ps at ss_cold, and buffering IN for the pull-up did not help, because
the buffer only switched near half supply (delay line on the read decoder, run with ngspice outside
signoff, schematic).

The pull-up on GATE_B is now three 5 um pMOS on IN against an 8 um plus 8 um stack, so the pull-up wins
while IN is still half way down. The driver's pull-downs are 1.2 um, and
the replica row pulls WLR down through 8 um. SE now falls about 200 ps after RWLR at ss_cold and
110 ps at ff_hot (sizing/delay.py, schematic).
