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

The dummies overcompensate on the real bitline capacitance: the margin bench sees the decision
change when RBL is about 100 mV below VREF at the start of SE (tt, nominal die, ``signoff sim
signoff/sawtail.toml margin --corner tt --samples 0``, schematic). The margin bench
measures this offset and subtracts it, and its bisection spans 0.5 V for that reason.

The same effect widens the mismatch spread. Over the 20 fixed-seed samples of the margin bench
the offset on the real bitline has a mean of -123 mV and a sigma of 40 mV at tt, and a sigma of 36
to 48 mV at the other corners (CI run of ``signoff run signoff/sawtail.toml``, schematic), against
7.4 mV with the bitline driven by a source. The mismatch of the dummies against the input pair
acts on a floating 24 fF node. Both margins still meet their rows at code 3, but the trim step
budgeted so far (60 mV plus three sigma, about 90 mV) will have to be recomputed from this
spread, or the dummies resized, before the trim table is built.
