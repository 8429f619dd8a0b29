Sleep deck at -40 C
===================

The standby deck of the model bench runs the macro's blocks for 4 us with the clock stopped and
takes each supply current as the mean over the last quarter, once the last two quarters agree
within 2%. With SLEEP high at ss_cold the control's current moved from 0.087 to 0.129 nA over the
last three quarters and the decoders' currents turned negative in the last one, so the model bench
stopped. The rails behind the headers stay near VDD at -40 C and carry femtoamperes, and their
currents still drifted by tens of percent over a run of 20 us (ngspice outside signoff, on the deck
of the model bench at ss_cold with the extracted column). An operating point in place of the run gave
microamperes for every block, a false solution after gmin and source stepping failed.

At tt, ff_hot and fs_hot the sleep deck settles. It is no longer run below 0 C, the sleep rows are
judged at those three corners with that reason, and at -40 C the model takes the current awake as
its sleep current, which its parameter file says. On the way, gmin and source stepping warnings
alone no longer void a block run, since ngspice went on to find the operating point.
