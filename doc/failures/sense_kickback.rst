Sense amplifier kickback and hysteresis
=======================================

The first StrongARM had its input pair straight on the floating read bitline. When SE rose, the
input device pulled charge off RBL while the decoupled VREF hardly moved, which gave an offset of
134 mV at tt and a wrong read with 50 mV of input (sizing/sense.py, schematic of the amplifier). Dummy devices with their gates on IN and VREF
and their source and drain on SE now return that charge.

Two more faults showed up in the same sizing runs (sizing/sense.py, schematic). With the NAND hold latch directly
on the latch outputs the decision moved by 27 mV with the stored state, so matched buffers now
isolate the two. With a 1 um latch nMOS the offset sigma was 23.5 mV, because latch mismatch
reached the input almost unattenuated; a weak tail with a delayed boost and a 2.4/0.5 input pair
bring it to 7.4 mV over 100 samples at tt.

The margin bench later reported offsets of about -100 to -200 mV on the real bitline, with
sigmas of 36 to 48 mV, and this note blamed the dummies. Most of the mean came from the bench,
whose VREF had no decoupling capacitor (doc/failures/margin_reference_decoupling.rst).

The same margin bench showed that the amplifier's tail remembered how long the column had been
idle. The tail floated while SE was low and charged through the input pair, from 0 V after a read
to 1.4 V at rest (tt). The decision threshold of sample 1 at tt moved by 15 mV between a run that
started at rest and one that started 2 ns after the tail was discharged (margin bench runs by
hand with ngspice on the deck of ``signoff sim signoff/sawtail.toml margin --corner tt``, 20 ps steps,
schematic). A minimum pMOS now holds the tail at VDD while SE is low, and both starts then give the
same threshold. The tail swing grew with it, so the dummies grew from 0.9 to 1.05 um to bring the
offset at tt back to zero: -0.75 mV at tt, -14 to +22 mV over the corners, and a sigma of 5.4 mV
over 20 samples at tt (sizing/sense.py, schematic, 18 fF floating input).

The spread on the real column is still far wider than on the sizing bench. Over the 20 margin
samples of each corner the offset has a mean of -27 to -3 mV and a sigma of 12 to 15 mV, and
the same sample sits at about the same place at every corner (CI run of ``signoff run
signoff/sawtail.toml``, schematic). The waveforms of one step show why (CI run of ``signoff run signoff/sawtail.toml``, fs_hot,
sample 2, the step that started 34 mV below VREF, schematic). As SE rises, the dummies lift the 24 fF
bitline by 111 mV within 100 ps, while the 16 dummies on VREF lift the 1 pF reference by only 36 mV.
The input then draws the bitline back down. The difference that the latch sees swings from -34 mV to
+41 mV and back to -12 mV in the 200 ps in which it decides, so a few percent of mismatch in these
charges, or in the latch's speed, moves the decision by tens of millivolts. The offset budget of
8 mV (one sigma) is not met on the column. Making the reference side see the same capacitance as
the bitline, for example with a reference sampled onto a local capacitor during the precharge, is
the next step; it is listed in signoff/pending.
