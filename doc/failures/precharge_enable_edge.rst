Slow precharge enable after the amplifier's redraw
==================================================

The redrawn amplifier puts a second minimum pMOS on PRE_B in every column (the reference switch), and
the drawn column brings PRE_B down beside the array to it, so the extracted column carries 7.2 fF of
PRE_B wiring where the first drawing had 3.4 fF. The margin rig still loaded PRE_B with the first
drawing's 60 fF for the other 15 columns. With the real load of about 130 fF, the control's inv_4 gave
PRE_B a 466 ps rise (10 to 90% at ff_hot), and PRE_B had not reached 98% of the supply when SE rose at
code 5. The margin bench then stopped on its reference-hold window (margin bench at ff_hot, 20 samples,
extracted column, run on a scratch copy with the rig's load corrected).

With the new delay line, SE follows the replica wordline closely, so a slow PRE_B leaves the precharge
and the reference switch turning off while the amplifier already integrates. PRE_B now comes from an
inv_12, which gives a 191 ps rise and settles 92 ps before the sense point at ff_hot and code 5 (same
bench), and the rig and the model's sense decks load PRE_B with the redrawn column's extraction and
drive it through the same cell.
