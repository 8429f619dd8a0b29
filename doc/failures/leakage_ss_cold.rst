Standby current at the cold corners
===================================

The leakage bench compares the read-port current of a column in standby with that of its twin
whose Ntail is held on. The standby column's virtual ground floats up through leakage alone, so
the bench reads the current through Ntail once it has settled.

At first the bench ran with ngspice's default tolerances. On the drawn column at tt (``signoff
sim signoff/sawtail.toml leakage --corner tt``) it gave a standby current of 4.5 fA and a ratio
of 122. That current is far below ngspice's current tolerance (abstol, 1 pA) and below what the
conductance that ngspice adds across every junction (gmin, 1e-12 S) carries at a few hundred
millivolts of VVSS. That conductance drains VVSS to the substrate and starves Ntail, so the ratio
came out too high. With ``.option abstol=1e-15 gmin=1e-15`` in the bench the same run gave
18.9 fA and a ratio of 29.7. At ff_hot, where the binding row is held, the standby current is
3.8 pA and the ratio moved only from 58.2 to 56.0 (same runs).

At ss_cold the run still stops on its settling check: the standby current averaged 3.2e-21 A
over the third quarter of the 4 us run and 5.4e-21 A over the last, and the twin drew about
1e-16 A. We tried three ways round it, each run with ngspice outside signoff on the deck of that
run:

- abstol of 1e-21 with gmin of 1e-18 or 1e-21: every method of finding the operating point
  failed, and the transient that followed swung by microamperes at the start and by tenths of a
  nanoampere after it, with either sign.
- an operating point with the cells and the sense latch set by .nodeset and gmin and abstol of
  1e-19 or 1e-16: every stepping method failed on a singular matrix at the inner node of the
  kit's nand2 in the sense amplifier's hold latch, and the fallback answer had VVSS at -0.15 V.
- a 1000 s transient with steps of up to 20 s and the default tolerances: VVSS stayed at 0 V and
  both currents flipped sign at the 1e-16 A level.

At sf_cold the standby current is 0.25 fA (ratio 134), which the bench reads as settled but which
lies below its 1 fA tolerance, so that figure is uncertain. The binding row
(standby_leakage_ratio) is held at ff_hot. The stretch row leakage_ratio_stretch has no figure at
ss_cold, and signoff/pending says so.
