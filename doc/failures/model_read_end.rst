End of a read in the model
==========================

The first cut of the model ended every read at the falling clock edge: a read whose SE had not
fired, or whose latch had not decided, by the time CLK fell gave X. At ss_cold the model bench
then failed codes 0 to 5 (SE at 2.30 ns and a decision of about 0.8 ns at code 0, against the
falling edge at 2.25 ns; `signoff sim` of the model bench at every corner, extracted column),
while the transistor trim of the same corner had passed every code (CI run of c8d8dab). The
macro ends a read later than that, because the falling edge reaches SE through the control and the
delay line's AND gate.

Fix: the control's block run now measures the falling CLK edge to the fall of SE_START (end_ns,
0.35 ns at tt and 0.56 ns at ss_cold, schematic control in `signoff sim` of the model bench), and
the model ends a read end_ns after CLK falls. The first
measurement gave 5.2 ns, because the buffered clock crosses half supply once while it settles from
the initial conditions, and that crossing was taken as the falling edge. Only falls after the first
rising edge count now.

What is left: at ss_cold the model still fails code 0 (SE at 2.30 ns, decided at 3.08 ns, read
ended at 2.81 ns). The transistors pass it, because the latch goes on regenerating while SE falls
through the AND gate, which end_ns leaves out. The model is therefore conservative at the slowest
code of the slowest corner, and the trim, which decides between codes 6 and 7, does not see it.
