Input hold time at ss_cold
==========================

The first CI run of ``signoff run signoff/sawtail.toml`` read 288 bits wrong at ss_cold in the
pattern bench (schematic) and raised unselected wordlines to full swing, while tt, ff_hot, sf_cold and fs_hot read every bit right. The
bench changes the inputs 0.3 ns after each rising edge, as a user's flip-flops on the same clock
would. At ss_cold the input latches close only 0.43 ns after the CLK pin rises (clock buffer,
latch-gate NOR and its inverter into 26 latches), so the next cycle's address passed into the
decoders. Write row 3 rose in cycle 1, which writes row 1, because bit 1 of cycle 2's address had
arrived. The margin bench failed the same way in two of its ss_cold samples.

Each input now passes through a sky130_fd_sc_hd__dlygate4sd1_1 (about 0.33 ns at ss_cold) before
its latch. The data wait for the latches to open after the replica wordlines fall, so the delay
costs nothing in the cycle and adds about 0.33 ns to the setup time that a user sees. The pattern
at ss_cold then reads all 512 bits right with 2.47 ns access (``signoff sim signoff/sawtail.toml
pattern --corner ss_cold``, schematic). The 0.43 ns comes from sizing/ctrl.py.
