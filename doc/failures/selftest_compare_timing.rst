Compare timing of the self-test controller
==========================================

The first cut of the March C- controller compared the read data in the cycle in which it captured
Q. Q is valid at most 3.5 ns after the edge at which the macro takes the read, and the 16-bit
compare and the first-fail logic took about 2.2 ns more, so the stock flow reported a setup miss of
1.10 ns at the slow Liberty (ss_n40C_1v60, benches/flow.py run outside signoff on the first cut). Two input paths also failed: the release of rst_n
missed removal by 0.31 ns at slow, and start, given half a cycle of input budget, missed setup by
0.61 ns.

Fix: Q is captured at the edge after the macro took the read and compared one cycle later, reset
is released through two flip-flops, and start passes through one register before the state
machine sees it. The March schedule is unchanged (160 memory cycles), and done now rises 163
cycles after the edge that samples start. A start pulse must be high across one rising edge. The
flow then closed with 0.28 ns of setup slack at slow and 0.11 ns of hold slack at fast (flow bench
of the clean-clone CI run of 0a1c310).
