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

Start-up of the benches
-----------------------

The model bench then failed at tt and ss_cold with "the reference trials never changed the
decision". Its sense deck starts the read 0.5 ns after time zero, and REF sat 98 to 104 mV above
the VREF pin at the sense point at tt and 155 to 169 mV at ss_cold, outside the bisection's range
(``signoff sim signoff/sawtail.toml model --corner tt``, extracted). The runs start with uic, so
tail, da, db, outa and outb began at 0 V and rose through the reset devices. Through the pair's
gates they lifted REF and RBL by about 0.4 V, and the minimum-size reference switch and precharge
device had not brought them back when the read began.

Every run of the rig and of the sense decks now starts those five nodes at VDD, where the reset
holds them anyway. REF then settles within 2 mV of VREF before PRE_B rises, and the model bench
runs at both corners. The margin bench had settled better, since its first edge comes 1 ns after
time zero, but part of its sampling step was still start-up. The step at the sense point fell from
28 to 31 mV to 15.1 to 16.6 mV at tt, and the offset mean from +49.2 to +37.1 mV (margin bench,
tt, 20 samples, extracted).

REF's hold
----------

The 7.1 to 8.0 mV of movement quoted above was taken from 0.2 ns after PRE_B's midpoint, while
PRE_B was still rising, and against the VREF pin, which floats on its decoupling in the margin
bench and sags by about 5 mV/ns at ff_hot. The margin bench now runs one more read, of the 1 at
code 0 (the slowest), and reports REF's own movement from PRE_B reaching 98% of the supply to SE
leaving ground (2% of the supply). SE's edge lifts REF and RBL alike from there on, which belongs
to the sampling step. Over the longest read at ff_hot the window is 0.22 to 0.29 ns and REF moves
by 1.09 to 1.13 mV, against the 5 mV allowed (margin bench, ff_hot, 20 samples, extracted). Most
of that is the start of SE's edge, and REF stays within 0.1 mV before it.

Sense enable to Q
-----------------

SE to Q is 0.911 ns at ss_cold (0.598 ns to the decision at 200 mV of overdrive and 0.313 ns from
there to Q) against the 0.9 ns asked for, and 0.602 ns at tt (0.406 and 0.196 ns), from
``signoff sim signoff/sawtail.toml model --corner ss_cold`` and ``--corner tt`` with the extracted
column. The decision run at 200 mV above the offset at ss_cold shows where the time goes, measured
from the sense point to each node's 50% crossing:

=============================  ==========
Node                           Time (ps)
=============================  ==========
SE                             55
tail                           113
da                             184
outa                           304
seta_b (buf_1 output)          631
Q (read of 1)                  855
setb_b, read of 0              566
holdb, read of 0               733
Q (read of 0)                  878
=============================  ==========

The boost's buffer crosses 50% at 290 ps, when the latch has already split, so the boost does
nothing at ss_cold. The largest share is the buffer after the latch, whose output crosses 50%
327 ps after outa. Its first stage pulls up through a 0.79 um high-threshold pMOS, which is slow
at ss_cold, and outa's last few hundred millivolts fall slowly through the long-channel pair. The
read of 0 also takes two gates after setb_b (holdb, then Q) where the read of 1 takes one.

We tried buf_2 for both latch buffers, with xsetb mirrored so that outb reaches its input as outa
reaches xseta's. It was slower: 0.666 ns to the decision and 0.293 ns to Q, 0.959 ns in all (same
command at ss_cold). Its first stage has a smaller pMOS (0.64 um) and drives a stage twice as
large, and seta_b crossed 50% 401 ps after outa in place of 327 ps. The change was reverted.

We next shortened the read of 0 by one gate. Each buffer became two inverters, equal on both
sides, and Q came from an o21ai of seta_b, holdb and setb, the first inverter's output on the outb
side. A read of 0 pulled Q down from setb, one inverter after outb, and a read of 1 still pulled it
up from seta_b. At rest setb is low and seta_b high, so Q repeated hold. The decision could stay at
seta_b and setb_b, because Q crossed 50% after them in every decision run.

The inverters were first sized on the amplifier alone (``sizing/sense.py``'s bench with 200 mV of
input and Q on 13 fF, run with ngspice outside signoff at ss_cold). SE to Q was 568 ps for a read
of 1 and 677 ps for a read of 0 with the buffers, against these:

====================================================  ============  ============
Inverters' pMOS, Q's gate                             Read of 1     Read of 0
                                                      (ps)          (ps)
====================================================  ============  ============
kit inv_1 twice, kit o21ai_2                          548           623
kit inv_1 twice, kit o21ai_1                          664           618
1.0 um high threshold, o21ai with doubled B1          573           633
1.5 um high threshold, o21ai with doubled B1          554           595
1.0 um standard threshold, o21ai with doubled B1      534           565
====================================================  ============  ============

The conditions named above are not certain. The committed bench, run later with ngspice outside
signoff at ss_cold on the buffered amplifier, gave 528 and 637 ps with 200 mV of input and Q on
13 fF, and 667 and 686 ps with its own 50 mV and 20 fF, so the rows of this table compare only with
one another.

The last one was drawn. The kit's o21ai_2 loads setb with two pairs of A1 devices, and o21ai_1's
0.7 um B1 pMOS is too weak for Q's load. Our own o21ai had the B1 devices doubled and single A1 and
A2 devices, so that it fitted the four-finger slot of the nand2_2 it replaced. The high-threshold
pMOS of the kit's inverters pulls seta up 36 ps later at ss_cold.

With the extracted column, SE to Q was 0.747 ns at ss_cold (0.550 ns to the decision and 0.197 ns
to Q) and 0.507 ns at tt (0.388 and 0.118 ns), from the same commands, and the column passed its
sign-off. The offset got worse, though. Over 20 samples its sigma was 7.37 mV at tt (mean
+33.6 mV) and 8.69 mV at ff_hot (mean +40.8 mV), above the 8 mV budget (margin bench with
``--samples 20 -j 3``). We suspect the standard-threshold inverters, which start to conduct while
outa and outb still fall together, so that their mismatch reaches the latch through their gate to
drain capacitance. The change was reverted. The target is not met. The next attempt would use the
1.5 um high-threshold inverters of the table and check the offset at ff_hot first.

Offset over the corners
-----------------------

With the start-up fixed, the offset meets the 8 mV budget for its sigma at every corner. Each
corner ran ``signoff sim signoff/sawtail.toml margin --corner C --samples 20 -j 3`` and
``--samples 0`` for the nominal die, with the extracted column at the committed code 6. The offset
still includes the sampling step, since it is taken against the VREF pin.

=========  ===========  ============  ===============  ================  ================
Corner     Mean (mV)    Sigma (mV)    Nominal (mV)     margin0, mean     margin1, mean
                                                       - 3 sigma (mV)    - 3 sigma (mV)
=========  ===========  ============  ===============  ================  ================
tt         +37.1        7.12          +34.9            372               154
ss_cold    +27.0        5.73          +28.3            528               166
ff_hot     +45.6        7.55          +41.0            259               146
sf_cold    +34.7        6.04          +32.6            315               162
fs_hot     +21.8        6.79          +20.0            246               167
=========  ===========  ============  ===============  ================  ================

The sample means lie within 4.6 mV of the nominal die at every corner. The sigma is above the
6 mV aimed for at tt, ff_hot and fs_hot. The 0.3 fF of unequal coupling from RBL and REF to tail,
da and db was left as drawn, since it moves the mean and not the sigma.

Offset at ff_hot
----------------

With the new delay line at code 5, the offset's sigma at ff_hot rose to 8.84 and 8.26 mV in two
runs (means about +41 to +46 mV), against the 8 mV budget. We looked for its sources on the
amplifier alone, with ``sizing/sense.py``'s bench run with ngspice outside signoff at ff_hot. A
5 mV source in series with one gate moved the decision by these amounts, and the spread of each
device's gate voltage at a fixed current density came from 40 to 60 mismatch draws:

=======================  ===================  =====================
Device                   Offset per mV (mV)   Gate sigma (mV)
=======================  ===================  =====================
Input pair 4.8/0.5       0.98                 2.0 to 2.8
Latch nMOS 4/0.3         0.56                 3.6 to 4.1
Latch pMOS 1/0.15        0.15                 11.4
Reset pMOS, buffers      below 0.02
=======================  ===================  =====================

The latch nMOS contribute as much as the pair. Their share falls when the pair has more gain
before they conduct, so we tried these on the same bench (SE to Q for a read of 1 and of 0 at
ss_cold, against 667 and 686 ps for the 4.8/0.5 pair):

=====================================  ==============  ==============  ===============
Change                                 Latch nMOS      Latch pMOS      SE to Q (ps)
                                       per mV (mV)     per mV (mV)
=====================================  ==============  ==============  ===============
Latch nMOS 4/0.5                       0.67            0.38            817, 814
Latch nMOS 8/0.3                       0.66            0.21            791, 806
Latch pMOS 2/0.15                      0.51            0.21            682, 705
Input pair 8/0.5                       0.45            0.11            693, 738
Input pair 8/0.5, latch pMOS 2/0.15    0.43            0.16            710, 761
=====================================  ==============  ==============  ===============

A longer latch nMOS is slower and no better, because the latch pMOS then weigh more. The wider
pair lowers all three contributions and costs about 50 ps, so we drew it, with each pair device
in two fingers of 4 um and the boost left at 2.4 um. RBL and REF each gained 0.56 fF of wiring in
the extracted column, so the reference capacitor was left as it was.

Each run below is ``signoff sim signoff/sawtail.toml margin --corner ff_hot --samples 20 -j 3``
with the extracted column at code 5. The samples use the same seeds, so the runs compare sample by
sample. The read margin of 0 is the mean less three sigma, against the 60 mV asked for.

================  ===========  ============  ==============  =================  ==============
Input pair        Mean (mV)    Sigma (mV)    Split of 0,     Bitline slope in   Read margin
                                             mean (mV)       the 0 (V/ns)       of 0 (mV)
================  ===========  ============  ==============  =================  ==============
4.8/0.5           +48.7        7.38          -216            4.76               107
6.4/0.5           +45.1        7.47          -184            4.44               125
8/0.5             +36.6        3.94          -165            4.26               32
================  ===========  ============  ==============  =================  ==============

Only the 8/0.5 pair brings the sigma down, and 6.4/0.5 does not help at all, which the bench of
the amplifier alone does not explain. 18 of its 20 offsets lie between 32 and 40 mV, where those of
the other two spread over 25 mV. The cost is on the read of 0. RBL gains 0.56 fF of wiring and
the wider pair's gate overlap, so the bitline falls about 10% more slowly and the split at the
sense point is 51 mV smaller on average. At ff_hot the read margin of 0 then falls to 32 mV
(mean 201 mV, sigma 56 mV), below the 60 mV asked for.

At tt the 8/0.5 pair gave a sigma of 3.74 mV (mean +27.8 mV) and a read margin of 0 of 84 mV,
and SE to Q at ss_cold was 0.929 ns (0.616 ns to the decision and 0.313 ns to Q, model bench,
extracted), against 0.911 ns before. At ss_cold, though, 14 of the 20 samples of the margin bench
failed with "nothing crosses 0.162" after the second edge, against 1 of 20 with the 4.8/0.5 pair
(same command and code). The bench's first run stops once DONE is high after 6.3 ns, and DONE was
still high from the first read. In sample 2 seta_b stayed low for 1.3 ns after SE fell. The latch
cannot reset outa until the minimum-size reset devices have also charged da and tail, and with
the wider pair these carry the channel of an 8 um device in inversion.

The pair went back to 4.8/0.5, so the offset at ff_hot is as before and still misses the 6.5 mV
aimed for. A wider pair needs larger reset devices on da and tail, which add to SE's load, and
RBL must lose elsewhere what the pair adds to it, before it can be drawn again.

High-threshold inverters
------------------------

The output path of the second attempt came back with high-threshold pMOS in the inverters, since a
standard-threshold pMOS that sits off while the amplifier rests leaks about 37 nA per micrometre at
ff_hot. The inverters and Q's o21ai were first sized on the amplifier alone (``sizing/sense.py``'s
bench with 50 mV of input and Q on 20 fF, ss_cold, run with ngspice outside signoff), with the
offset of 100 samples (5 amplifiers under each of 20 seeds) at ff_hot on the same bench:

===================================================  ==========  ==========  ===============
First inverter; second inverter; Q's o21ai           Read of 1   Read of 0   Offset sigma at
                                                     (ps)        (ps)        ff_hot (mV)
===================================================  ==========  ==========  ===============
kit buf_1, kit nand2_2 (the drawn amplifier then)    667         686         4.78
1.0/0.65 standard threshold twice, 1.0/0.65 o21ai    626         576         5.04
1.5/0.65 high threshold twice, 1.0/0.65 o21ai        665         613         4.76
1.5/0.65 twice, 1.5/0.84 o21ai                       622         603         4.76
1.0/0.42, then 1.5/0.65, 1.5/0.84 o21ai              644         646         not run
===================================================  ==========  ==========  ===============

From seta_b to Q took about 200 ps on a read of 1 through the two 1.0 um high-threshold pMOS of the
o21ai, so Q's gate grew to 1.5 um pMOS and 0.84 um nMOS. On this bench the offset's spread did not
depend on the inverters.

Third attempt: the 1.5/0.65 inverters and the 1.5/0.84 o21ai were drawn. SE to Q at ss_cold was
0.750 ns (0.589 ns to the decision and 0.160 ns to Q, ``signoff sim signoff/sawtail.toml model
--corner ss_cold``, extracted column), but the offset sigma at ff_hot rose to 8.41 mV over 20
samples (``margin --corner ff_hot --samples 20 -j 3``), above the 8 mV budget.

The samples are not comparable one by one across netlists. Against the drawn amplifier the 20
offsets differed by -16.4 to +12.5 mV, with a mean difference of 0.0 mV and a sigma of 7.4 mV,
although the amplifier alone showed no change of spread. A netlist with other devices takes other
mismatch draws under the same seed. Each amplifier therefore ran 60 samples (``signoff sim
signoff/sawtail.toml margin --corner ff_hot --samples 60 -j 4``, extracted column, on commit 9001604,
on the third attempt's netlist and on commit e8b7ec4):

=================================================  =============  ===========  ===========  ===========
Amplifier                                          Sigma, all 60  Samples      Samples      Samples
                                                   (mV)           1 to 20      21 to 40     41 to 60
=================================================  =============  ===========  ===========  ===========
kit buf_1, kit nand2_2                             7.31           6.29         8.64         6.82
1.5/0.65 inverters                                 8.19           8.41         8.03         7.79
1.0/0.42, then 1.5/0.65 inverters                  5.93           5.81         5.01         7.04
=================================================  =============  ===========  ===========  ===========

The amplifier that the CI runs had signed off lay 0.7 mV inside the budget over 60 samples, and one
set of 20 of its samples would have missed it. The 1.5/0.65 first stage loads outa and outb with
2.15 um of gate against buf_1's 1.31 um, and its spread was the largest. The third attempt was
not kept.

Fourth attempt: the first inverter is 1.0/0.42, 1.42 um of gate on outa, and its narrow nMOS raises
its switching point so that it turns over earlier on a falling outa. The second inverter kept the
1.5 um pMOS of the sizing runs, although that pMOS only restores seta_b after a read; a 1.0 um one
would load seta less and let the upper logic row shrink, and was not tried. SE to Q at ss_cold is 0.796 ns (0.637 ns to the decision and 0.159 ns to
Q, model bench, extracted column), within the 0.9 ns aimed for, and the offset sigma at ff_hot is
5.93 mV over 60 samples with a mean of +29.5 mV, against +48.9 mV before (margin bench, ff_hot,
extracted column, commit e8b7ec4), so the mean lies 19 mV nearer zero. At ss_cold
and fs_hot the offset sigma over 20 samples is 4.77 and 5.17 mV. This amplifier is drawn. Its wider
inverters and o21ai made the two logic rows 1.2 um taller in all, and the column's area grew from
698.7 to 715.4 um2.
