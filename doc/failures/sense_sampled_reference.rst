Sampled reference on unequal couplings
======================================

The amplifier now compares RBL with REF, a local copy of VREF that a switch samples while PRE_B
holds the precharge and that floats during the read. REF carries a MOS capacitor sized so that the
extracted REF and RBL both hold 20.4 fF at tt (20.2 to 20.7 fF over tt, ss_cold and ff_hot, a
current step into each node of the extracted column run with ngspice outside signoff). The input
pair grew to 4.8/0.5 and lost its kickback dummies, so the pair's kickback is common mode.

That kickback is large. When SE rises the channels of the pair pull both inputs down by about
0.65 V within 150 ps, so every femtofarad that couples RBL or REF to a node that moves with SE
becomes an offset of about 90 mV per fF.

First drawing
-------------

In the first drawing REF ran in met3 down the right side of the amplifier and across the SE line,
while RBL came down in met3 over the latch and the da, tail and db tracks. Every trial of the
margin bench at tt decided 0, up to a split of +65 mV (``signoff sim signoff/sawtail.toml margin
--corner tt --samples 20``, extracted, first samples). The waveforms of sample 1 showed RBL falling
80 mV further than REF after SE rose. The extracted column gave RBL 1.39 fF to tail, da and db,
which fall, and 0.14 fF to SE, which rises, against 0.92 fF and 0.66 fF on REF.

The schematic column was no guide here. It has no wiring on RBL, so the bitline's capacitance is
far below REF's and the same bench found no decision either (``--schematic``, tt).

Fix
---

REF now rises in met3 above its pad at the mirror position of RBL's line above IN's, and SE runs
below the reference capacitor instead of across it. The couplings became 1.39 fF (RBL) and
1.07 fF (REF) to the falling nodes, and 0.09 and 0.22 fF to SE, and the trials decide again.

Over 20 samples at tt the offset has a sigma of 7.6 mV and a mean of +49.2 mV (same command,
extracted). About 30 mV of the mean is the sampling step, since REF sits 28 to 31 mV above the
VREF pin at the sense point, and the remaining 0.3 fF of unequal coupling accounts for most of the
rest. REF also moves by 7.1 to 8.0 mV between 0.2 ns after PRE_B's rise and the sense point, which
is above the 5 mV that the plan allows, and part of it is PRE_B still rising at that time. The
sigma is within the budget but not the 6 mV aimed for, and the other corners were not run.
