Read address waiting for the replica wordlines
==============================================

Every input latch of sawtail_ctrl opened only once CLK was low and both replica wordlines had
fallen. At ss_cold a read that the falling clock edge ends takes RWLR down about 1.13 ns after
CLK falls, and the latch enable followed 0.44 ns later. With a 55% clock the latches therefore
opened about 0.5 ns before the next rising edge. The new read address then had to cross the
latch (0.70 ns from its enable at ss_cold), the address inverter and a predecoder before REN
rose, and the write address had the same race against WWLEN.

The margin bench's reads at 50 and 55% duty, row 1 read after row 0, measure how far each
predecoded address leads its decoder's enable. On the old control at ss_cold (nominal die,
extracted column, ``signoff sim signoff/sawtail.toml margin --corner ss_cold --samples 0`` on a
scratch copy of the commit before the fix with the new bench) the read address led REN by
447 ps at 50% duty and 197 ps at 55%, and the write address led WWLEN by 445 and 200 ps. Every
macro, margin and trim bench ran the clock at 45% duty, which opens the latches earliest, and
sizing/ctrl.py, which runs the control at 55% duty, had its last latch output change 16 ps after
the next rising edge at ss_cold without any bench reading it as a fault.

A review of the duty range found row 1's wordline late and the read-0 margin below 60 mV at 50
and 55% duty at ss_cold. Our runs did not reproduce that miss. Over 20 samples the old control
gave a read-0 margin of 329 mV at 50% duty and 307 mV at 55%, and row 1's wordline rose 154 to
172 ps after the replica in every sample (``signoff sim`` at ss_cold of the same reads as benches
of their own, each with its own bisection, on a scratch copy of the commit before the fix). The
lead was thin all the same. A latch, predecoder or row gate slower by 0.2 ns would have raised
the old row's wordline after REN and delayed the new one, which costs read-0 bitline fall at the
sense point, since SE is timed from the address-free replica.

Fix
---

With its enable low every row gate holds its wordline low whatever its address, because EN sits
at the top of the gate's nMOS stack and its pMOS pulls the gate node up. The address and RE
latches now take their own enable, a nor3_2 of CLKI, WWLEN and REN with an inv_4. The data, WE
and SLEEP latches keep waiting for both replicas, because new data must not reach a write
bitline while the old write wordline is still high. On the nominal die at ss_cold the read
address now leads REN by 968 ps at 50% duty and 718 ps at 55%, and the write address leads WWLEN
by 971 and 722 ps (same bench, commit of the fix).

Two smaller gates were tried first. A nor3_1 opened 0.2 ns later than the nor3_2, since its
three-high pMOS stack pulls up slowly at ss_cold. A nor2_1 with an inv_2 for each decoder led by
0.85 ns at 55% duty but closed the address latches 14 ps later than the data latches. The nor3_2
closes them 428 ps after CLK at ss_cold against 427 ps before the change, so the hold time is
unchanged, and REN rises 24 ps later from the gate's load on CLKI and REN (sizing/ctrl.py).

The rows read_margin_0_duty50 and read_margin_0_duty55, and read_address_lead and
write_address_lead at both duties (every sample at least 0 ps), hold this at ss_cold over 20
samples. The margin bench runs the duty reads at the slow process alone, where a read ends
latest after the falling edge, and they share the offset of its bisection, which decides before
the first falling edge at every duty.
