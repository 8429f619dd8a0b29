Stale DONE blocking the next read at ss_cold
============================================

With the new delay line and amplifier, the pattern bench at ss_cold read 496 of 512 bits wrong (signoff
run of the macro on the commit before the fix, extracted column). Every second read raised no wordline.

Cause
-----

At ss_cold the amplifiers decided about 2.5 ns after the edge, after the clock had fallen at 2.25 ns, so
the falling edge ended the read. From there the read wordline fell 0.6 ns after the clock, the replica
wordline 0.45 ns later, SE 0.2 ns after that, and the amplifiers' reset took DONE down 1.45 ns after SE.
The slowest column's DONE, and so ALLDONE, was still high 0.04 ns after the next rising edge
(pattern deck rerun with ngspice outside signoff for 22 ns with the control's nodes saved). The HOLD
latch, released by the rising clock, took that stale ALLDONE as the end of the new read and blocked it.

Fix
---

HOLD now sees ALLDONE only while the replica read wordline is high (an and2 ahead of the latch). The
replica wordline rises about 0.8 ns after the edge at ss_cold, by which time the previous read's DONE
has fallen, and it stays high until the read it belongs to has ended. The pattern bench at ss_cold then
read every bit right with 2.426 ns of access (``signoff sim signoff/sawtail.toml pattern --corner
ss_cold`` on a scratch copy with the fix, extracted column).
