Data background of the self-test
================================

The first March C- controller wrote only all-zero and all-one words. Every bit of a row then
holds the same value as its neighbours, so a state coupling fault between two bits of one word
cannot show when the victim is forced to the value that the aggressor holds. With the controller
of 066d6f8, the self-test bench's faults in row 5 that force bit 4 to 1 while bit 3 holds 1, bit 3
to 1 while bit 4 holds 1, and the two forced-to-0 forms all passed (Icarus, run outside signoff
with the bench of this change). The four forms that force the victim against the aggressor's
value were caught at address 5.

Fix: the controller runs the March a second time with 16'h5555 in place of the all-zero word and
16'hAAAA in place of the all-one word, so that adjacent bits of a word hold opposite values in
every element. The background travels with each read through the capture and compare stages,
because the second pass starts writing while the last reads of the first are still being
compared. All eight state coupling cases now fail at address 5. The test takes 320 memory cycles,
and done rises 323 cycles after the edge that samples start, against 163 before.
