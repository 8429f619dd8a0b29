Slow operating point of the whole macro
=======================================

The first pattern run at tt did not finish within signoff's 30 minutes. A 13 ns cut of the same
deck (the deck of ``signoff sim signoff/sawtail.toml pattern --corner tt``, cut and run with
ngspice outside signoff on the schematic) showed why: the operating point alone took 9.5 minutes with ngspice's
default sparse solver,
because the 512 cell states and the sense latches are forced by ``.ic`` and the solver iterates
over about 4,500 transistors.

Two changes fixed it. The benches use KLU (``[spice] options`` in signoff/sawtail.toml), which
ran the same 13 ns in 2.3 minutes, operating point included, and the macro benches start with ``uic`` from explicit initial
conditions on the cells, the sense latches, VREF and the read bitlines, so that the logic settles
in the 2 ns before the first rising edge. The whole pattern then runs in about 7 CPU minutes at tt
(``signoff sim signoff/sawtail.toml pattern --corner tt``).
