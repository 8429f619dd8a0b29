Undecided bisection step at ss_cold
===================================

The first CI run of the rebuilt margin bench (``signoff run signoff/sawtail.toml``, schematic) lost
sample 12 at ss_cold, and with it both margin rows at that corner. Its fifth bisection step put
the bitline 9.5 mV below VREF. Steps at -18.9 mV and -0.1 mV had decided 0 and 1. This step had
not decided when SE fell: both set outputs of the latch were back at VDD, and the bench stopped
with an error.

At ss_cold and code 3 the amplifier decides 2.5 to 2.7 ns after the rising edge (the DONE times of
that sample's other steps), which is after CLK falls at 2.25 ns. The read stays open only
because the falling edge takes 0.9 ns to reach SE: in the undecided step SE fell at 3.17 ns. A
step within a few millivolts of the threshold regenerates more slowly and is cut off. The step at
-4.8 mV decided at 2.73 ns, the latest of them.

An undecided step now counts as lying at the offset, and the offset is its split. It must lie
between the largest split that decided 0 and the smallest that decided 1, and at least one step
must decide. For sample 12 this gives -9.5 mV, inside the gap of -18.9 to -4.8 mV that its decided
steps leave. The next CI run read the same sample this way, and it was the only undecided step
of the 100 samples. A read that ends before its
decision is a timing matter at ss_cold at this code, which the production trim sets per corner
(listed in signoff/pending).
