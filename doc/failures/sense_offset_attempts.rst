Sense amplifier offset on the extracted column
==============================================

Once every macro bench simulated the drawn column, the margin bench found that the amplifier needed
RBL 49 mV above VREF to decide 1 at tt on the nominal die, where the schematic column had given
-16 mV. This note records what was tried, with the figure and the run of each attempt. Offsets
are the amplifier's, so a positive one means RBL must be above VREF by that much.

Cause
-----

The StrongARM decides on the race between its internal nodes da and db, which the input pair
discharges after SE rises. A node with more capacitance falls more slowly, and the amplifier is
very sensitive to this. Extra capacitors added to the extracted netlist of the tt run moved the
offset as follows (margin deck run with ngspice outside signoff, nominal die, extracted):

============================  =================
Added capacitor                Offset (mV)
============================  =================
none                           +49.1
1 fF from db to VSS            +11.6
0.5 fF from outb to VSS        +35.0
1.5 fF on db, 0.8 fF on outb   -26.0
============================  =================

That is about 37 mV per fF between da and db, and 28 mV per fF between outa and outb. In the
first drawing da carried 3.75 fF of wiring against 2.57 fF on db. The input pair was one ABBA
diffusion (da, IN, tail, VREF, db, VREF, tail, IN, da), so da also had two end strips of junction
against a single shared strip on db. The latch outputs differed in the same direction: outa had
5.31 fF of wiring against 4.71 fF on outb, and two end strips in the latch against one shared strip.

Coupling from the floating bitline to the nodes that switch when SE rises (tail, SE, da, db and
the latch outputs) mattered less. Moving those capacitors to ground in the same netlist changed the
offset from +49.1 to +34.6 mV.

Layout changes
--------------

The following changes were made to the amplifier's layout, keeping the ABBA order of the pair and the
sizes of the schematic. The dummies were not retuned.

* The input pair is two mirrored diffusions (da, IN, tail, VREF, db and db, VREF, tail, IN, da),
  so that da and db each end one of them and have equal junctions. The kickback dummies moved onto
  the new gate columns, and the tail device and boost moved outward to make room.
* The channel above the pair holds db, tail and da in that order. Both drain tracks now have
  the tail track as a neighbour and have the same length.
* The outa and outb tracks have the same length. The outa column swapped places with the VDD tie,
  which moved it away from SE's column. In the old place outa took 1.15 fF from SE against
  0.64 fF on outb.

========================  =============  ============
Net (extracted wiring)     Before (fF)    After (fF)
========================  =============  ============
xsa_da                     3.75           4.00
xsa_db                     2.57           3.82
xsa_outa                   5.31           5.94
xsa_outb                   4.71           5.66
RBL to xsa_tail            0.60           0.40
========================  =============  ============

The latch still has two end strips on outa against one shared strip on outb. Splitting its middle
diffusion would widen the latch and move the resets, and the remaining offset did not need it.

Results on the nominal die
--------------------------

Every figure below comes from ``signoff sim signoff/sawtail.toml margin --corner C --samples 0``
with the extracted column at the committed code 6. The figures before the change were rerun
outside signoff on the decks of the new runs with the old extracted column, because the code
changed from 3 to 6 between the first run and the others.

=========  ===================  ==================
Corner     Before (mV)          After (mV)
=========  ===================  ==================
tt         +50.1                -6.3
ss_cold    +47.6                +5.3
ff_hot     not rerun            -15.8
=========  ===================  ==================

At code 3 the first drawing gave +49.1 mV at tt, and the first layout change alone (split pair,
reordered channel, equal da and db tracks) gave +16.3 mV. The offset at ff_hot lies 5.8 mV outside
the 10 mV that was aimed for. On the schematic the same bench gave -14 to +22 mV over the
corners, so the spread over corners is no wider than before.

Spread over mismatch
--------------------

signoff runs either the nominal die or 300 samples, so eight samples were run with ngspice outside
signoff on the deck of the tt run above, with the kit's mismatch switched on and the seed set to
1 to 8 in a copy of its header (extracted column, code 6).

=======  ============
Seed     Offset (mV)
=======  ============
1        +49.1
2        +2.7
3        +9.6
4        +28.0
5        +6.4
6        +10.7
7        -1.8
8        +10.9
=======  ============

The mean is +14.5 mV and the standard deviation 16.5 mV, or 9.6 mV without seed 1. Over eight
samples the sigma is only known to about 25 %, but it is above the budget of 8 mV (one sigma), as
the schematic column's 12 to 15 mV was. The mean lies 21 mV above the nominal die's -6.3 mV, which is
more than the standard error of eight samples (5.8 mV). The note on kickback and hysteresis explains why. The kickback lifts the
floating bitline and the decoupled VREF by different amounts while the latch decides, and this
layout does not change that.

No change for the spread was tried. The candidates remain a reference side that sees a
capacitance like the bitline's, for example VREF sampled onto a local capacitor during the
precharge, and a larger input pair with the dummies rebalanced. Both change the amplifier's
schematic and the column's wiring, and both need the margin bench over many samples to judge.
