Margin bench without the reference decoupling
=============================================

The margin bench put its 16 sense amplifiers on a VREF with only the 1 kOhm bench source behind
it. The MIM capacitor of about 1 pF and the 20 fF wire that the top level puts on VREF were
missing (finding R4), so VREF moved with the kickback of all 16 amplifiers as SE rose. The
offset that each sample measured on that reference was large and negative. Samples 1 and 2 at tt
gave -194 and -90 mV (``signoff sim signoff/sawtail.toml margin --corner tt --samples 2``, schematic).
The CI run of ``signoff run signoff/sawtail.toml`` on that bench (schematic) gave means of -110 to -200 mV and sigmas of 36 to
48 mV over 20 samples at each corner. The sense amplifier had been blamed for this
(doc/failures/sense_kickback.rst).

With the same capacitor and wire in the bench, the same two samples read -47 and -11 mV
(the same command, schematic).

The bench was rebuilt at the same time, to run faster and to measure more closely:

- A bisection step changes the reference source with ``alter``. A switch across the 1 kOhm source
  holds VREF at the source's level for the first 1.5 ns of every run, so neither ``alterparam``
  nor ``reset`` is needed. The check that a reset kept the mismatch sample went with them.
- A step stops as soon as DONE is high, and its decision is read from the amplifier's buffered
  latch outputs. Six steps from 0.15 V below to 0.15 V above the precharged bitline leave a gap of
  4.7 mV around the offset.
- Both reads at the nominal reference come from one run, which stops at the second DONE.
- The largest time step is 0.05 ns. With ngspice's default of about 0.1 ns for these runs, the
  threshold of sample 1 at tt moved by 9 mV, because the simulator took too few steps while the
  latch regenerated. Every step from 0.05 down to 0.005 ns gave decisions consistent with one
  threshold (run with ngspice outside signoff on the deck of ``signoff sim signoff/sawtail.toml margin
  --corner tt``, schematic).
- Only bit 0 has a column in this bench, so the data of the other 15 bits is held low.

Starting each run from an operating point was tried and dropped. At sf_cold, the operating point
with the 16 cells held by ``.ic`` took about 700 iterations and about 25 s a run (sample 1, run by
hand with ngspice on the deck of ``signoff sim signoff/sawtail.toml margin --corner sf_cold``, schematic), so the runs still
start from initial conditions, 2 ns before the first edge.
