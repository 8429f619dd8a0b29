Delay-line legs too few for the mismatch budget
===============================================

With 16 replica legs, eight fixed-seed mismatch samples gave RWLR to SE at code 5 a sigma of 4.0 ps
at tt, 9.7 ps at ss_cold and 2.2 ps at ff_hot, which is 15, 24 and 11 mV of read-0 bitline. The delay
line's share of the read-0 margin's spread should stay well under 20 mV. The legs are minimum-size
copies of the read stack, so their current mismatch dominates, and it averages down only with more of
them (delay line on the read decoder, run with ngspice outside signoff, schematic).

The line now has 32 legs, with the capacitor units, switches and reset scaled to match, and the same
samples give 3.0 ps at tt and 7.3 ps at ss_cold (11 and 18 mV, sizing/delay.py). The selected wordline against RWLR adds about 6 ps at tt from the
two rows' own mismatch, which belongs to the decoder.
