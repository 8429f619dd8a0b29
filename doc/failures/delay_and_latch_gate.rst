Delay-line switch and latch gate too slow
=========================================

In the first delay line one shared 2 um switch on IN fed every starving leg. Its RC added about
200 ps of fixed delay (sizing/delay.py, schematic), which does not track the read current. Each leg now has its own IN device,
a three-device stack that copies the read stack (sizing/delay.py).

The latch gate was first an or3_4, which opened the latches 0.68 ns after the falling clock edge
at ss_cold and left too little of the low phase for the data to settle. A nor3_4 followed by an
inv_8 opens them in 0.41 ns (sizing/ctrl.py, schematic).
